slicer decisions
.include corner.inc
.include cells.inc
.include seed_cells.inc
.include wires.inc

* every run starts from zero supply
vdd vdd 0 pwl(0 0 1e-11 {vdd})
.include clock.inc
vref refs 0 0.13

* slicers with their own inputs, codes and loads, as many as the run holds
.include slicers.inc

.option method=gear
.control
* the run ends after the last decision read, with one probe for each slicer
.include transient.inc
.endc
.end
