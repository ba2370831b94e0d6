"""astavi, sizing and sign-off of RF blocks on IHP SG13G2"""
__version__ = "0.1.0"
