# 186 The noise budget refused the cold corner's temperature

**Seen.** signoff sim of the jitter bench at ff_n40C_1v89 on commit 3caa2ad (schematic): every
run ended (the tuning points, the pump, the filter, the lock range, the ISF run and the three
`.noise` decks), then the bench failed with "budget: temp_c is negative, nan or inf" and printed
no figure; tt_025C_1v80 and ss_105C_1v71 had passed the same code.

**Cause.** model/noise_budget.py took the corner's temperature in degrees Celsius (for the filter
resistor's 4 k T R) and checked it with the rule that it applies to every input, densities and
gains: not negative. -40 C is the specification's lower temperature.

**Fix.** The budget takes the temperature in kelvin (temp_k, which must be positive), the bench
gives it SIGNOFF_TEMP + 273.15, and tests/test_noise_budget.py runs the budget at 233.15 and
378.15 K (the resistor's part in their ratio) and fails a negative kelvin input.
