# Straddle case moved the strobe the wrong way

The first eye-straddling parameter set moved strobe_ps earlier by the delay between code 0 and the centre of the model's window, which put code 0 two codes before the end of an eye instead of at its centre. The case passed without testing what it was written for. Code c of the moved set samples where code c plus the shift did before, so strobe_ps must move later by that delay. tb/logic_cases.py now adds the shift, and code 0 of the set samples the middle of an eye (codes 0 to 12 pass, and the chosen window is the next whole eye).
