"""Schmitt-trigger memory cells for SKY130"""

__version__ = "0.1.0"
