"""Module that does not parse"""
from ilex import kit


def broken(:
    return kit.KIT
