reference_temp = 27
fraction_bits = 2
scale_bits = [20
