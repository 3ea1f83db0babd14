[converter
name = "sar10"
kit = "ihp-sg13g2
