"""Ring oscillator with enable (NAND2 + N-1 inverters), own primitives on the
row template -> build/signoff/ring[_<fault>]/ring.gds.  Sizes: RingSize in
shiver/layout/cells.py (the schematic blocks/ring/ring.sch is generated from the
same numbers by shiver/layout/xsch.py).

    python blocks/ring/layout.py [--fault short|open|poly|size]
"""
import argparse

from shiver import signoff
from shiver.layout.cells import FAULTS

if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--fault", choices=FAULTS)
    a = ap.parse_args()
    b = signoff.build("ring", a.fault)
    print(f"{b['gds']}  area {b['area']:.2f} um^2")
