# Trim emulation flagged no failure at the lowest code

The model's offset trim took the lowest code whose threshold lies above zero. For an offset of +60 mV, beyond the DAC's range, code -32 already lay above zero, so the search returned it as a normal result. A calibrated slicer shows no sign change over the range there, so the trainer sets its failure bit. The emulation now flags a result at the lowest code as well as one that runs past the highest, and a test covers both ends.
