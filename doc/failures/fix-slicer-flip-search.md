# Slicer trim search returned a code seven above the flip

At ff_m40c, seeds 3 and 13 trained to code -10 with cal = 1 but showed thresholds of 12.1 and 13.0 mV with cal = 0. The cause was the code search in the slicer unit bench, not the slicer. The search tried codes in windows of seven. When a window lay wholly above the flip it moved the window down by seven, and when the new window then decided 1 throughout it moved back up, found every code there already tried and stopped at the top of that window. From a start at code 0 it reported the flip plus 7 for flips at -3, -10, -17, -24 and -31.

The stored decisions of that run show it for both seeds. Codes -24 to -18 decided 1 and codes -17 to -3 decided 0, so the flip was -17 and the bench reported -10. Seven steps of about 1.8 mV at ff_m40c account for the 12 to 13 mV.

The search now keeps every decision it has seen and takes the flip as the lowest code that decided 0, provided the code below it decided 1. Codes -33 and 32 stand in for the ends. Each round tries the untried codes between the two, or a window of seven towards the flip while only one side is known. The rerun at ff_m40c (`python3 benches/slicer_unit.py --corner ff_m40c --parts mismatch`) found the same decisions, trained both seeds to code -17 and measured residuals of 0.11 and 1.00 mV.
