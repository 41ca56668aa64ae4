name = "tcam_16x16"
kit = "ihp-sg13g2"
words = 16
bits = 16
vdd = {min = 1.08, nom = 1.2, max = 1.32}
search_period_ns = 2.0
