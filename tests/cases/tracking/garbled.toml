reference_temp = 27
lowest_temp = -40
highest_temp = 85
fraction_bits = 2
scale_bits = [20
