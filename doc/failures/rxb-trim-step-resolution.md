# Trim step hidden by the search resolution

The first trim run at tt_25c searched every threshold over plus or minus 120 mV in three rounds of seven points, which leaves each threshold uncertain by 0.23 mV and each code step by up to 0.47 mV. It reported a largest step of 2.34 mV, which could not be told apart from a step under 2 mV. The bench now finds the two end codes first, predicts each measured code from them, and searches 12 mV around the prediction, so each threshold is known to 0.03 mV. The search still moves its bracket when a threshold falls outside it.
