"""Our SP800-22 tests against the document's worked examples (rev1a §2.1,
§2.2, §2.3, §2.12 and the Appendix B results on the binary expansion of e),
and proofs that each test can fail.

The example inputs are the document's 10-bit strings and the binary
expansions of pi (first 100 bits) and e (first 10^6 bits); the expansions are
computed here with integer arithmetic rather than stored."""
import numpy as np
import pytest

from shiver import sp800_22 as s


def pi_bits(nb: int) -> str:
    """Leading nb bits of pi (11.0010010000111111...), Machin's formula."""
    prec = nb + 40
    one = 1 << prec

    def atan_inv(x):
        tot = term = one // x
        k, sign = 1, -1
        while term:
            term //= x * x
            tot += sign * (term // (2 * k + 1))
            sign, k = -sign, k + 1
        return tot

    p = 4 * (4 * atan_inv(5) - atan_inv(239))
    return bin(p >> (prec - (nb - 2)))[2:]


def e_bits(nb: int) -> np.ndarray:
    """Leading nb bits of e (10.1011011111...), by binary splitting of sum 1/k!."""
    def bs(a, b):
        if b - a == 1:
            return 1, b
        m = (a + b) // 2
        p1, q1 = bs(a, m)
        p2, q2 = bs(m, b)
        return p1 * q2 + p2, q1 * q2
    k = 16
    while sum(np.log2(np.arange(1, k + 1))) < nb + 64:
        k *= 2
    P, Q = bs(0, k)
    x = ((P + Q) << (nb + 64)) // Q
    return np.frombuffer(bin(x)[2:nb + 2].encode(), np.uint8) - ord("0")


PI100 = pi_bits(100)


def test_pi_string_is_the_documents():
    # the 100-bit epsilon printed in §2.1.8 etc. starts 1100100100001111110110101
    assert PI100.startswith("1100100100001111110110101010001000100001011010001100")
    assert len(PI100) == 100


@pytest.mark.parametrize("fn,eps,kw,p", [
    (s.frequency, "1011010101", {}, 0.527089),                   # §2.1.4
    (s.frequency, PI100, {}, 0.109599),                          # §2.1.8
    (s.block_frequency, "0110011010", {"M": 3}, 0.801252),       # §2.2.4
    (s.block_frequency, PI100, {"M": 10}, 0.706438),             # §2.2.8
    (s.runs, "1001101011", {}, 0.147232),                        # §2.3.4
    (s.runs, PI100, {}, 0.500798),                               # §2.3.8
    (s.approximate_entropy, "0100110101", {"m": 3}, 0.261961),   # §2.12.4
    (s.approximate_entropy, PI100, {"m": 2}, 0.235301),          # §2.12.8
])
def test_worked_examples(fn, eps, kw, p):
    r = fn(eps, enforce=False, **kw)
    assert round(r.p, 6) == p


def test_worked_example_statistics():
    assert round(s.frequency("1011010101", enforce=False).statistic, 6) == 0.632456
    assert s.block_frequency("0110011010", 3, enforce=False).statistic == pytest.approx(1.0)
    assert s.runs("1001101011", enforce=False).statistic == 7
    assert s.runs(PI100, enforce=False).statistic == 52
    assert s.block_frequency(PI100, 10, enforce=False).statistic == pytest.approx(7.2)
    assert "ApEn=0.190954" in s.approximate_entropy("0100110101", 3, enforce=False).note
    r = s.approximate_entropy(PI100, 2, enforce=False)
    assert "ApEn=0.665393" in r.note and round(r.statistic, 6) == 5.550792


def test_appendix_b_e_expansion():
    """SP800-22 Appendix B: 10^6 bits of e, sts defaults (M=128, m=10)."""
    x = e_bits(1_000_000)
    assert round(s.frequency(x).p, 6) == 0.953749
    assert round(s.block_frequency(x, 128, enforce=False).p, 6) == 0.211072
    assert round(s.runs(x).p, 6) == 0.561917
    assert round(s.approximate_entropy(x, 10).p, 6) == 0.700073


# ------------------------------------------------------------ must fail
N = 100_000


def _fails(x):
    return [r.name for r in s.all_tests(x) if not r.passed]


def test_good_stream_passes():
    x = np.random.default_rng(1).integers(0, 2, N)
    assert _fails(x) == []


def test_all_ones_fails():
    assert set(_fails(np.ones(N, int))) == {"frequency", "block_frequency", "runs",
                                           "approximate_entropy"}


def test_biased_fails():
    x = (np.random.default_rng(2).random(N) < 0.55).astype(int)
    assert {"frequency", "runs"} <= set(_fails(x))
    assert s.mcv_min_entropy(x) < 0.9


def test_correlated_fails():
    # a Markov chain that repeats its last bit with probability 0.6: unbiased
    # but correlated; frequency may pass, runs and ApEn must not.
    rng = np.random.default_rng(3)
    flip = rng.random(N) < 0.4
    x = np.cumsum(flip) % 2
    f = set(_fails(x))
    assert {"runs", "approximate_entropy"} <= f


def test_too_short_is_an_error():
    with pytest.raises(s.InputError):
        s.frequency("1011010101")
    with pytest.raises(s.InputError):
        s.approximate_entropy(np.zeros(1000, int), m=10)
    with pytest.raises(s.InputError):
        s.frequency("10201")


def test_mcv_and_von_neumann():
    assert s.mcv_min_entropy(np.ones(1000, int)) == 0.0
    assert list(s.von_neumann([0, 1, 1, 0, 0, 0, 1, 1, 1])) == [0, 1]
    x = (np.random.default_rng(4).random(400_000) < 0.7).astype(int)
    assert s.bias(x) > 0.19 and s.bias(s.von_neumann(x)) < 0.005
    u = np.random.default_rng(5).integers(0, 2, 1_000_000)
    assert 0.99 < s.mcv_min_entropy(u) <= 1.0


# ------------------------------------------------------------ the CLI
def _cli(tmp_path, name, data, *args):
    import subprocess
    import sys
    f = tmp_path / name
    f.write_bytes(data)
    return subprocess.run([sys.executable, "-m", "shiver.bits", str(f), *args],
                          capture_output=True, text=True)


def test_cli_ascii_and_binary_agree(tmp_path):
    x = np.random.default_rng(9).integers(0, 2, 200_000).astype(np.uint8)
    txt = "".join(map(str, x)).encode()
    a = _cli(tmp_path, "x.txt", b"\n".join(txt[i:i + 80] for i in range(0, len(txt), 80)))
    b = _cli(tmp_path, "x.bin", np.packbits(x).tobytes())
    assert a.returncode == 0 and a.stdout == b.stdout
    assert a.stdout.count("PASS") == 4 and "min-entropy (MCV)" in a.stdout


def test_cli_fails_a_bad_stream(tmp_path):
    r = _cli(tmp_path, "ones.bin", b"\xff" * 20000)
    assert r.returncode == 1 and "FAIL" in r.stdout


@pytest.mark.parametrize("name,data,msg", [
    ("empty.txt", b"", "empty file"),
    ("blank.txt", b" \n\n", "no bits"),
    ("bad.txt", b"0101 0121", "byte 7 is b'2'"),
    ("short.txt", b"0110" * 10, "needs n >= 100"),
])
def test_cli_rejects_malformed(tmp_path, name, data, msg):
    r = _cli(tmp_path, name, data)
    assert r.returncode == 2 and msg in r.stderr and "Traceback" not in r.stderr, r.stderr


def test_cli_missing_file(tmp_path):
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "shiver.bits", str(tmp_path / "nope")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "cannot read" in r.stderr


def test_cli_rejects_m_too_large_for_n(tmp_path):
    r = _cli(tmp_path, "short.bin", bytes(range(256)) * 4, "--m", "10")
    assert r.returncode == 2 and "approximate-entropy needs m < floor(log2 n) - 5" in r.stderr
