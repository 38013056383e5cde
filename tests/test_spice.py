"""The ngspice runner (shiver.spice.run): the kit's .spiceinit plus one
model-evaluation thread per process.  ngspice 45 evaluates the OSDI PSP
devices on two OpenMP threads by default: no faster on our decks, +65 % CPU,
and much slower when the machine is loaded.  The waveforms must not depend on
it.  ~2 s."""
import numpy as np

from shiver import paths, spice

RING = """* 3-stage ring of kit devices, noiseless
.lib cornerMOSlv.lib mos_tt
.param w=0.3u
Vdd VDD 0 1.2
{stages}
.ic v(n0)=0 v(n1)=1.2 v(n2)=0
.control
{threads}
tran 5p 1n 0 5p uic
wrdata ring.dat v(n0) v(n1)
.endc
.end
"""


def _ring(threads):
    st = "\n".join(f"XN{i} n{(i + 1) % 3} n{i} 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"
                   f"XP{i} n{(i + 1) % 3} n{i} VDD VDD sg13_lv_pmos w=0.3u l=0.13u" for i in range(3))
    return RING.format(stages=st, threads=threads)


def test_spiceinit_is_the_kits_plus_one_thread():
    r = spice.run(_ring(""), "test_spice/ring_default")
    init = (r.deck.parent / ".spiceinit").read_text()
    assert init.startswith(paths.SPICEINIT.read_text())
    assert init.rstrip().endswith("set num_threads=1")


def test_waveform_does_not_depend_on_threads():
    a = spice.run(_ring(""), "test_spice/ring_1").table("ring.dat")
    b = spice.run(_ring("set num_threads=2"), "test_spice/ring_2").table("ring.dat")
    assert a.shape == b.shape and a.shape[0] > 100
    assert np.array_equal(a, b)
    assert np.ptp(a[:, 1]) > 1.0                       # it oscillates
