"""SNDR, SNR and THD of a coherently sampled sine (Croft-Hold specification, "Rows": model SNDR).

The record holds N samples of a sine that completes exactly M cycles in it (M odd and coprime with N, see
coherent_bin), so the sine falls into FFT bin M alone and no window is used. With X = FFT(x) / N the
one-sided power of bin k is

    P_0 = |X_0|^2,  P_k = 2 |X_k|^2 (0 < k < N/2),  P_N/2 = |X_N/2|^2 (N even),

so that the bins sum to the mean square of the record (Parseval). The DC bin is excluded. Harmonic h of
the sine lands on bin h M mod N, folded into 0..N/2. Near Nyquist the low harmonics fold close to DC and
to the fundamental; a harmonic whose bin is DC, the fundamental or an earlier harmonic's bin is not
dropped silently: the result lists it in `collisions`, and its power is then counted with DC (lost),
with the signal, or once with that earlier harmonic.

    signal     P_s = P_M, amplitude A = sqrt(2 P_s)
    THD        = 10 log10(sum of the harmonic bins / P_s)
    noise      the mean power of the remaining bins, per unit of bin width (1 at DC and Nyquist, 2
               elsewhere), times N: the whole band, including the part under the DC, signal and
               harmonic bins
    SNR        = 10 log10(P_s / noise)
    SNDR       = 10 log10(P_s / (every bin but DC and the signal, plus the noise estimate under the DC
               and signal bins))

A record that is not the length asked, holds a non-finite value or no signal, a bin out of 1..N/2 - 1,
or too few noise bins left to estimate the noise raises SpectrumError with a message.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np


class SpectrumError(ValueError):
    """A record or a request that the analysis cannot judge."""


@dataclass
class Harmonic:
    order: int
    bin: int            # folded into 0..N/2
    power: float        # V^2, 0 when the bin is DC or shared (counted elsewhere)
    dbc: float          # dB against the signal; nan when not measured on its own
    status: str         # "own bin", "dc", "fundamental" or "shared with h<j>"


@dataclass
class Result:
    n: int
    fin_bin: int
    amplitude: float    # V, peak of the sine at bin M
    signal_power: float
    noise_power: float  # V^2 over the whole band
    harmonic_power: float
    sndr_db: float
    snr_db: float
    thd_db: float
    sfdr_db: float      # signal against the largest other bin (DC excluded)
    enob: float
    harmonics: list[Harmonic] = field(default_factory=list)
    collisions: list[str] = field(default_factory=list)

    def summary(self) -> str:
        lines = [f"N {self.n}, signal bin {self.fin_bin}, amplitude {self.amplitude:.6g} V peak",
                 f"SNDR {self.sndr_db:.2f} dB, SNR {self.snr_db:.2f} dB, THD {self.thd_db:.2f} dB, "
                 f"SFDR {self.sfdr_db:.2f} dB, ENOB {self.enob:.2f} bit"]
        for h in self.harmonics:
            level = f"{h.dbc:.2f} dBc" if math.isfinite(h.dbc) else "not measured"
            lines.append(f"  h{h.order}: bin {h.bin}, {level} ({h.status})")
        for note in self.collisions:
            lines.append(f"  note: {note}")
        return "\n".join(lines)


def _db(ratio: float) -> float:
    if ratio == 0.0:
        return -math.inf
    if math.isinf(ratio):
        return math.inf
    return 10.0 * math.log10(ratio)


def fold(k: int, n: int) -> int:
    """Bin of frequency k fs / N after sampling, folded into 0..N/2."""
    b = k % n
    return n - b if b > n // 2 else b


def coherent_bin(n: int, fs: float, f_near: float) -> int:
    """The odd bin M, coprime with N and in 1..N/2 - 1, whose frequency M fs / N is nearest f_near
    (the lower one on a tie)."""
    if not isinstance(n, (int, np.integer)) or n < 4:
        raise SpectrumError(f"record length {n!r} is not an integer of at least 4")
    if not (math.isfinite(fs) and fs > 0):
        raise SpectrumError(f"sample rate {fs!r} is not a positive number")
    if not (math.isfinite(f_near) and 0 < f_near <= fs / 2):
        raise SpectrumError(f"wanted frequency {f_near!r} Hz is outside 0..fs/2 = {fs / 2:g} Hz")
    target = f_near * n / fs
    candidates = [m for m in range(1, n, 2) if 2 * m < n and math.gcd(m, n) == 1]
    if not candidates:
        raise SpectrumError(f"no odd bin coprime with {n} lies below Nyquist")
    return min(candidates, key=lambda m: (abs(m - target), m))


def coherent_frequency(n: int, fs: float, m: int) -> float:
    """The input frequency that puts exactly m cycles into n samples at fs."""
    return m * fs / n


def analyse(samples, n: int, fin_bin: int, n_harm: int = 9) -> Result:
    """SNDR, SNR, THD and amplitude of `samples`, a coherent record of n samples with the sine in bin
    fin_bin; harmonics 2..n_harm are counted as distortion."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise SpectrumError(f"the record has shape {x.shape}, not one dimension")
    if not isinstance(n, (int, np.integer)) or n < 4:
        raise SpectrumError(f"record length {n!r} is not an integer of at least 4")
    if x.size != n:
        raise SpectrumError(f"the record has {x.size} samples, {n} were asked")
    bad = np.flatnonzero(~np.isfinite(x))
    if bad.size:
        raise SpectrumError(f"the record holds {bad.size} non-finite values, the first at sample {bad[0]}")
    if not isinstance(fin_bin, (int, np.integer)) or not 1 <= fin_bin < n / 2:
        raise SpectrumError(f"signal bin {fin_bin!r} is outside 1..{(n - 1) // 2}")
    if not isinstance(n_harm, (int, np.integer)) or n_harm < 1:
        raise SpectrumError(f"highest harmonic {n_harm!r} is not an integer of at least 1")

    spec = np.fft.rfft(x) / n
    power = 2.0 * np.abs(spec) ** 2
    width = np.full(power.size, 2.0)
    power[0] /= 2.0
    width[0] = 1.0
    if n % 2 == 0:
        power[-1] /= 2.0
        width[-1] = 1.0

    ps = float(power[fin_bin])
    if ps == 0.0:
        raise SpectrumError(f"bin {fin_bin} holds no signal")

    collisions: list[str] = []
    g = math.gcd(fin_bin, n)
    if g > 1:
        collisions.append(f"bin {fin_bin} shares the factor {g} with N = {n}: the record repeats every "
                          f"{n // g} samples and holds only {n // g} distinct phases")
    harmonics: list[Harmonic] = []
    owner: dict[int, int] = {}
    for h in range(2, n_harm + 1):
        b = fold(h * fin_bin, n)
        if b == 0:
            status = "dc"
            collisions.append(f"h{h} folds onto DC (bin 0): its power is excluded with DC, not measured")
            harmonics.append(Harmonic(h, b, 0.0, math.nan, status))
        elif b == fin_bin:
            status = "fundamental"
            collisions.append(f"h{h} folds onto the fundamental (bin {b}): its power is counted as signal")
            harmonics.append(Harmonic(h, b, 0.0, math.nan, status))
        elif b in owner:
            status = f"shared with h{owner[b]}"
            collisions.append(f"h{h} folds onto bin {b} of h{owner[b]}: their power is counted once, there")
            harmonics.append(Harmonic(h, b, 0.0, math.nan, status))
        else:
            owner[b] = h
            p = float(power[b])
            harmonics.append(Harmonic(h, b, p, _db(p / ps), "own bin"))

    harm_bins = sorted(owner)
    noise_mask = np.ones(power.size, dtype=bool)
    noise_mask[0] = False
    noise_mask[fin_bin] = False
    noise_mask[harm_bins] = False
    if not noise_mask.any():
        raise SpectrumError(f"no bin is left for the noise after the signal and {len(harm_bins)} "
                            f"harmonic bins: use a longer record or fewer harmonics")
    noise_density = float(power[noise_mask].sum() / width[noise_mask].sum())
    noise_power = noise_density * n
    harm_power = float(power[harm_bins].sum()) if harm_bins else 0.0
    rest_mask = np.ones(power.size, dtype=bool)
    rest_mask[[0, fin_bin]] = False
    rest = float(power[rest_mask].sum())        # summed apart from the signal: no cancellation
    nad = rest + noise_density * (width[0] + width[fin_bin])

    spur = float(power[rest_mask].max())
    sndr = _db(ps / nad) if nad > 0 else math.inf
    return Result(
        n=n, fin_bin=int(fin_bin), amplitude=math.sqrt(2.0 * ps), signal_power=ps,
        noise_power=noise_power, harmonic_power=harm_power,
        sndr_db=sndr,
        snr_db=_db(ps / noise_power) if noise_power > 0 else math.inf,
        thd_db=_db(harm_power / ps),
        sfdr_db=_db(ps / spur) if spur > 0 else math.inf,
        enob=(sndr - 1.76) / 6.02,
        harmonics=harmonics, collisions=collisions)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("record", help="text file, one sample a line (lines starting with # are skipped)")
    ap.add_argument("--n", type=int, required=True, help="record length asked")
    ap.add_argument("--bin", type=int, required=True, help="signal bin M")
    ap.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted (default 9)")
    args = ap.parse_args(argv)
    try:
        with open(args.record) as fh:
            values = [float(line) for line in fh if line.strip() and not line.lstrip().startswith("#")]
        res = analyse(values, args.n, args.bin, args.harmonics)
    except (OSError, ValueError) as exc:
        print(f"spectrum.py: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
