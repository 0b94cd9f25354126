#!/usr/bin/env python3
"""Spectrum of the short 2.4 MHz record (benches/sine_track.spice; design review, R-9).

The judged cycles come from sh_measure.cycles() (held value 2 ns before the measured fall of ph2s, input
at the measured fall of ph1e, the same validity checks). 25 samples of a (12/25) fs sine are coherent:
the fundamental falls in bin 12, the second harmonic in bin 1 (24 mod 25), the third in bin 11
(36 mod 25), so a plain DFT without window separates them.

Figures:
  hd3_err_mv   amplitude of the third harmonic in the held error (held minus input), mV
  hd2_err_mv   the same for the second harmonic
  fund_err_mv  amplitude of the held error at the fundamental (gain and delay), mV
  sfdr_db      fundamental over the largest other bin of the held samples (DC left out), dB
  spur_bin     the bin of that largest other tone
"""
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sh_measure import Withheld, cycles, load  # noqa: E402

N = 25
K = 12


def dft_amp(x, k):
    """Amplitude of the tone in bin k (single-sided, so a sine of amplitude A reads A)."""
    s = sum(v * cmath.exp(-2j * math.pi * k * n / len(x)) for n, v in enumerate(x))
    return 2 * abs(s) / len(x)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        cyc = cycles(load(os.path.join(d, "sine_track.txt")))
        if len(cyc) < N:
            raise Withheld(f"{len(cyc)} judged cycles, {N} needed")
        cyc = cyc[:N]
        held = [c["held"] for c in cyc]
        err = [c["held"] - c["vin"] for c in cyc]
        fund = dft_amp(held, K)
        if fund < 0.3:
            raise Withheld(f"held fundamental {fund:.4f} V is not the bench's 0.6 V")
        spurs = {k: dft_amp(held, k) for k in range(1, N // 2 + 1) if k != K}
        kmax = max(spurs, key=spurs.get)
        figs = [("hd3_err_mv", 1e3 * dft_amp(err, 11)), ("hd2_err_mv", 1e3 * dft_amp(err, 1)),
                ("fund_err_mv", 1e3 * dft_amp(err, K)),
                ("sfdr_db", 20 * math.log10(fund / spurs[kmax])), ("spur_bin", kmax)]
    except Withheld as why:
        print(f"withheld: {why}; no figure of sine_track is printed")
        return 0
    for name, val in figs:
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
