"""Loop figures of one corner at one feedback ratio, for integrating the PLL on a chip.

Every function takes a corner's block table as the model bench writes it (a dict, or the path of
its blocks.json) and the feedback ratio N (even, 10 to 20). A missing or garbled table, an N that
the divider cannot take, or a question that a failed calibration leaves unanswered raises
BlockError, a ValueError.
"""

import numbers
import os
from dataclasses import asdict, dataclass

from . import loop as loops
from . import noise, report, step
from . import table as tables
from .constants import F_REF, N_MAX, N_MIN
from .table import BlockError

SOURCES = noise.SOURCES


class CalibrationFailed(BlockError):
    """The emulated calibration failed at this N, so the loop has no lock point to work on."""


@dataclass(frozen=True)
class Calibration:
    """Band and pump code that the start-up logic leaves at one N.

    band is 0 (fastest) to 7 (slowest) and code 1 to 31, the pump current in units of the pump's
    unit current. Both are None when the calibration failed: the logic then leaves the pump off,
    vctrl at V_MID and the output on the reference. clamped is set when round(K / D) fell outside
    1 to 31, or the count difference D was zero or less, and the code was clamped to the range.
    """

    ratio: int
    band: int | None
    code: int | None
    failed: bool
    clamped: bool


@dataclass(frozen=True)
class Jitter:
    """Integrated random jitter from 10 kHz to 25 MHz, an estimate.

    total_s is the rms jitter of the output in seconds, sqrt(integral of S_phi(f) df) /
    (2 pi N f_ref), with the sources adding in power. sources_s holds each source's own rms jitter
    (ring, regulator, resistor, pump, reference, divider) and shares its part of the total power,
    (source / total)^2, which sums to 1. The first four come from small-signal noise at one bias
    point and the ring's ISF, shaped by the loop; no simulator run gives them. The reference
    (0.5 ps) and the divider with the PFD (1 ps) are budget lines.
    """

    total_s: float
    sources_s: dict
    shares: dict


@dataclass(frozen=True)
class Summary:
    """Everything at one N. The loop fields are None when the calibration failed.

    output_hz is N f_ref. vlock_v is the control voltage at lock and kvco_hz_per_v the ring's gain
    there, per volt of vctrl with the regulator's gain included. icp_a is the pump current at the
    code and vlock_v. window_margin_v is the distance of vlock_v from the nearer edge of the
    control window (0.75 to 1.15 V), negative outside it. lock_time_s is None also when the linear
    loop never settles within 20 us. The other fields are as their functions give them.
    """

    ratio: int
    output_hz: float
    calibration: Calibration
    vlock_v: float | None = None
    kvco_hz_per_v: float | None = None
    icp_a: float | None = None
    window_margin_v: float | None = None
    bandwidth_hz: float | None = None
    phase_margin_deg: float | None = None
    lock_time_s: float | None = None
    jitter: Jitter | None = None

    def as_dict(self):
        """The summary as nested plain dicts, for JSON."""
        return asdict(self)


def load_blocks(blocks, noise_fields=True):
    """A checked block table from a dict or from the path of a blocks.json.

    noise_fields=False leaves out the ISF and noise sections, which only the jitter needs.
    """
    if isinstance(blocks, dict):
        return tables.check(blocks, noise_fields)
    if isinstance(blocks, (str, os.PathLike)):
        return tables.load(blocks, noise_fields)
    raise BlockError(f"a block table is a dict or the path of a blocks.json, not {type(blocks).__name__}")


def check_ratio(ratio):
    """N as an int, or BlockError when the divider cannot take it (even, 10 to 20)."""
    integer = isinstance(ratio, numbers.Integral) and not isinstance(ratio, bool)
    if not integer or ratio % 2 or not N_MIN <= ratio <= N_MAX:
        raise BlockError(f"N must be an even integer from {N_MIN} to {N_MAX}: {ratio!r}")
    return int(ratio)


def _calibrate(table, ratio):
    found = report.calibrate(report.calibration_emulator(), table, ratio)
    return Calibration(ratio=ratio, band=found["band"], code=found["code"], failed=found["failed"],
                       clamped=found["clamped"])


def calibration(blocks, ratio):
    """Band and code that the logic's calibration leaves at N, or a failed calibration (Calibration).

    The emulation counts divider edges at V_MID band by band from the slowest, estimates the tap
    nearest the lock point, and sets the code to round(K / D) from the counts with the preset's
    step sourced and sunk, step by step as the RTL does (the logic bench holds the two equal).
    """
    ratio = check_ratio(ratio)
    return _calibrate(load_blocks(blocks, noise_fields=False), ratio)


def _loop(table, ratio):
    found = _calibrate(table, ratio)
    if found.failed:
        raise CalibrationFailed(f"the calibration fails at N = {ratio}, so the loop has no lock point")
    return loops.from_table(table, ratio, found.band, found.code)


def bandwidth(blocks, ratio):
    """Open-loop unity-gain frequency at N after calibration, in Hz.

    The lowest f at which |G(j 2 pi f)| = 1, with
    G(s) = Icp / (2 pi) Z(s) 2 pi Kvco H_reg(s) exp(-s (T_ref / 2 + latency)) / (N s),
    Z(s) the filter R + 1 / (s C1) in parallel with 1 / (s C2), and H_reg the regulator's
    response normalised to its DC gain.
    """
    ratio = check_ratio(ratio)
    return _loop(load_blocks(blocks, noise_fields=False), ratio).bandwidth()


def phase_margin(blocks, ratio):
    """Phase margin at N after calibration, in degrees: 180 + arg G at the unity-gain frequency,
    the smallest over every crossing when a regulator peak makes |G| cross 1 more than once."""
    ratio = check_ratio(ratio)
    return _loop(load_blocks(blocks, noise_fields=False), ratio).phase_margin()


def lock_time(blocks, ratio):
    """Linear settling time after the loop closes at N, in seconds.

    The loop is sampled once a reference period and starts with the feedback 2 ns late and C1 and
    vctrl at the lock voltage. The lock time is the time from which the skew at every reference
    edge stays within 100 ps. It leaves out the start-up before closing and the lock detector's
    own wait of four 256-cycle windows. A loop that is unstable or still outside 100 ps after
    20 us raises BlockError.
    """
    ratio = check_ratio(ratio)
    return step.lock_time(_loop(load_blocks(blocks, noise_fields=False), ratio))


def _jitter(shares_s):
    total = shares_s["total"]
    sources = {name: shares_s[name] for name in SOURCES}
    return Jitter(total_s=total, sources_s=sources,
                  shares={name: (value / total) ** 2 for name, value in sources.items()})


def jitter(blocks, ratio):
    """Integrated random jitter at N after calibration, with each source's part (Jitter).

    An estimate: see Jitter for what it holds and where each source comes from.
    """
    ratio = check_ratio(ratio)
    table = load_blocks(blocks)
    return _jitter(noise.jitter(_loop(table, ratio), table))


def summary(blocks, ratio):
    """Calibration, lock point, bandwidth, phase margin, lock time and jitter at N (Summary).

    The figures are those that pllmodel.report gives for the same table and N.
    """
    ratio = check_ratio(ratio)
    table = load_blocks(blocks)
    found = _calibrate(table, ratio)
    if found.failed:
        return Summary(ratio=ratio, output_hz=ratio * F_REF, calibration=found)
    result = report.evaluate_ratio(table, ratio, found.band, found.code)
    return Summary(ratio=ratio, output_hz=ratio * F_REF, calibration=found, vlock_v=result["vlock_v"],
                   kvco_hz_per_v=result["kvco_hz_per_v"], icp_a=result["icp_a"],
                   window_margin_v=result["window_margin_v"], bandwidth_hz=result["bw_hz"],
                   phase_margin_deg=result["pm_deg"], lock_time_s=result["lock_time_s"],
                   jitter=_jitter(result["jitter_s"]))
