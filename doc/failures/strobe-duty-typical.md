# Strobe duty error over budget at the typical corner

The delay bench over all 64 codes gave a duty error of 3.04 ps at tt_25c against the 3 ps budget of the strobe receiver, with 2.22 ps at ss_125c and 2.99 ps at ff_m40c. The figure is the largest deviation of the spacing from a rising edge of clk to the next rising edge of clkb from half a period, so it adds the strobe receiver's duty error to the skew between the delay line's two output branches (a transmission gate and two inverters for clk, three inverters for clkb, with a weak cross-coupled pair between them). The reference also sits a few millivolts off the middle of the received strobe at tt_25c and ff_m40c, which lengthens one half of the received cycle. No fix has been tried yet. The row strobe_duty stays listed as not met until the two branches are balanced and the reference is centred on the strobe.

The path now has a duty trim after the delay line and a chopped duty detector at one lane's slicer pins, which the trainer uses to set the spacing (see the strobe path datasheet, sections Duty trim and Duty detector).
