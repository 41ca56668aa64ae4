name = "tcam_16x16"
kit = "ihp-sg13g2"
words = 16
bits = 16
vdd = {min = 1.08, nom = nan, max = 1.32}
temp = {min = -40, max = 125}
search_period_ns = 2.0
