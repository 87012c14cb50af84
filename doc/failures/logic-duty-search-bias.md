# Duty search one code high

With the model's parameter sets measured on the transistor strobe path, the logic bench's ff_m40c case trained duty code 42 where the spacing changes sign at 40, 1.2 ps of spacing error, and failed its check of one code. Each chopped search stops at the first code whose vote differs, one code past its sign change, and the trainer averaged the two end codes and rounded up. Two searches that both walk up therefore land up to one and a half codes high, which the stand-in parameter sets, with 0.3 ps a code, had hidden. The trainer now takes each search's threshold half a code back from where it ended (2c - 1 in half codes after a walk up, 2c + 1 after a walk down) and sets the code nearest their mean. model.training and the delay bench's chopped search follow the same rule, and a test walks to a known sign change from both sides.

The same run also failed the lost-pulses case, because that case compared the duty code with the sign change at the final delay code rather than at the code that the duty step ran at. The cases now record the training trace and use the duty step's delay code, as the corner cases did.
