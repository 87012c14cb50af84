# Eye split by the bit window

The test that delays a waveform by 0.25 UI expected the eye centre to move by 0.25 UI, and it moved by 0.20 UI instead. The eye under test was 0.67 UI wide, so after the delay the window boundary at phase 0 fell inside the eye. The samples before the delayed crossing belong to the previous bit and were judged against the current one, which cut the eye to 0.58 UI and moved its centre.

This follows from the definition, where bit k occupies a fixed window from first_bit_time. The module now has `bit_boundary`, which finds the bit boundary nearest a given time from the mean phase of all threshold crossings, and the eye's docstring says to put first_bit_time there. The delay test now uses a 0.41 UI eye that stays inside the window in both directions. The failing case stays in as a test that pins the short width with a fixed window and the full 2/3 UI width from the found boundary.
