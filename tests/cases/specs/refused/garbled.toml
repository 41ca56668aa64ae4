name: tcam_16x16
kit: ihp-sg13g2
words: 16
bits: 16
