# no drift: code(T) is code27 rounded half up
reference_temp = 27
lowest_temp = -40
highest_temp = 85
fraction_bits = 2
scale_bits = 8
n0_quarters = 2068

[[term]]
t = 1
q = 0
coefficient = 0
