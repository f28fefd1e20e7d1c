"""Hdl21 cell builder"""
import hdl21
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

LENGTH = 0.13


class Cell:
    """An Hdl21 module with the kit's port order and its supplies as bulks."""

    def __init__(self, name, outputs, inputs):
        self.module = hdl21.Module(name=name)
        for pin in outputs:
            self.module.add(hdl21.Output(name=pin))
        for pin in inputs:
            self.module.add(hdl21.Input(name=pin))
        self.module.add(hdl21.Port(name="VDD"))
        self.module.add(hdl21.Port(name="VSS"))

    def net(self, name):
        found = self.module.get(name)
        return found if found is not None else self.module.add(hdl21.Signal(name=name))

    def nmos(self, name, drain, gate, source, width, fingers=1, length=LENGTH):
        device = LV_NMOS(IhpMosParams(w=round(width * fingers, 3), l=length, ng=fingers))
        self.module.add(device(d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net("VSS")),
                        name=name)

    def pmos(self, name, drain, gate, source, width, fingers=1, length=LENGTH):
        device = LV_PMOS(IhpMosParams(w=round(width * fingers, 3), l=length, ng=fingers))
        self.module.add(device(d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net("VDD")),
                        name=name)
