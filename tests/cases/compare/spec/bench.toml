# Spec of the comparison tests: vetch compare reads only the drift thresholds. Every class has its own value,
# so that a threshold taken from the wrong class shows.
[drift.thresholds]
setup_ps = 3.0
hold_ps = 4.0
delay_ps = 2.0
slew_ps = 5.0
capacitance_ff = 0.02
