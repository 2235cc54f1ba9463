"""The cells we sign off, with the parameters they are built from."""

from .layout import new_layout, write_gds
from .primitives.device_array import array_subckt, draw_array, plan_array

CELLS = {
    "eis_m1_follower": dict(kind="pfet_01v8_lvt", w=5, l=2, units=1, fingers=8, dummies=1),
    "eis_m2_feedback": dict(kind="pfet_01v8", w=3, l=0.5, units=1, fingers=4, dummies=1),
    "eis_nfet_array_1x4": dict(kind="nfet_01v8", w=2, l=1, units=4, fingers=2, dummies=1),
}


def plan(name):
    return plan_array(name, **CELLS[name])


def build(name, gds_path, spice_path):
    cell_plan = plan(name)
    layout = new_layout()
    cell, ports = draw_array(layout, cell_plan)
    spice = array_subckt(cell_plan).text()
    write_gds(layout, cell, gds_path)
    with open(spice_path, "w") as handle:
        handle.write(f"* {name}, written by eisbufferlib from its parameters\n")
        handle.write(spice)
    return ports
