# ccc_lna spec with an unterminated string
block = "ccc_lna"
topology = "ccc_cg
kit = "ihp-sg13g2"
