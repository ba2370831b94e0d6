"""Own checks of the drawn cells"""
