"""Device and gate sizing tables"""
