"""inv_1: inverter, also the FO4 reference load.

NMOS 0.5/0.13 and PMOS 0.8/0.13 on one poly line.
"""

from oscvsl.layout import CellPlan, Device, Pin, Strip

FUNCTIONS = {"Y": "!A"}

PLAN = CellPlan(
    name="inv_1",
    strips=[
        Strip("n", 0.5, [Device("MN1", "A", "VSS", "Y")], x=0.315),
        Strip("p", 0.8, [Device("MP1", "A", "VDD", "Y")], x=0.315),
    ],
    shared_gates=[("MN1", "MP1")],
    pins=[Pin("A", 0.72, 1.05, to_y=1.47), Pin("Y", 1.20, 0.63, to_y=2.31)],
    width_sites=3,
    layers=("Metal1",),
)
