# Duty-cycle error growing with the delay code

In an earlier eight-stage line with NMOS gate loads on every stage, the spacing between the rising edges of clk and clkb was 12.7 ps from half a period at ss_125c and code 63, against 1.3 ps at code 0. An NMOS load only takes charge above its threshold, so each loaded stage falls more slowly than it rises, and the error of one stage pair did not cancel in the next.

The stage pairs now alternate between NMOS loads and PMOS loads, and the stage inverters have 4 PMOS fins against 3 NMOS fins. With the stand-in load of 8 fF this brought the error of the sixteen-stage line at ss_125c and code 63 from 7.9 ps (equal fins, 12-fin units) to 3.1 ps (13-fin units).
