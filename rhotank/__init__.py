"""rhotank 2.45 GHz LC VCO"""
