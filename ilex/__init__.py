"""ilex-stack standard cells for IHP SG13G2"""
