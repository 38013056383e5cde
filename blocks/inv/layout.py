"""Inverter layout (own primitives, row template) -> build/signoff/inv/inv.gds.

    python blocks/inv/layout.py            # writes the GDS and the LVS netlist
"""
from shiver import signoff

if __name__ == "__main__":
    b = signoff.build("inv")
    print(f"{b['gds']}  area {b['area']:.2f} um^2")
