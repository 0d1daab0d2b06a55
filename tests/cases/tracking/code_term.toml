# a drift of 2**-20 per degree C squared and 2**-22 per degree C and quarter code, for tests of the terms
reference_temp = 27
lowest_temp = -40
highest_temp = 85
fraction_bits = 2
scale_bits = 24
n0_quarters = 2068

[[term]]
t = 2
q = 0
coefficient = 16

[[term]]
t = 1
q = 1
coefficient = 4
