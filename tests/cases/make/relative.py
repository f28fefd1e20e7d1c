"""Module with relative and lazy imports"""
from . import kit


def stack():
    from .layers import layer
    return kit.KIT, layer
