"""Ring oscillator with enable (NAND2 + N-1 inverters), own primitives on the
row template -> build/signoff/ring/ring.gds.  Sizes: RingSize in
shiver/layout/cells.py (the schematic blocks/ring/ring.sch is generated from the
same numbers by shiver/layout/xsch.py).  Its planted layout faults are patches on a
copy of shiver/layout/cells.py (tests/faults/ring_*.patch, tests/test_signoff.py).

    python blocks/ring/layout.py
"""
from shiver import signoff

if __name__ == "__main__":
    b = signoff.build("ring")
    print(f"{b['gds']}  area {b['area']:.2f} um^2")
