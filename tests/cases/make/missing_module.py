"""Module that imports a module the package lacks"""
from ilex import kit, nosuch


def root():
    return kit.kit_root(), nosuch
