"""Loop-phase model of SLATE and the choice of filter trim code."""

import json
import math
import sys

import numpy as np
from scipy.optimize import brentq

CODES = 16
TIE_DEG = 1e-9

# residual phase error that the code may leave; at 15 degrees the loop free-ran at fast_cold (design notes)
RESIDUAL_BUDGET_DEG = 10.0
KEYS = ("f_in", "wiring_deg", "delay_s", "mixer_deg", "follower_deg", "f_filter")

# Where the self term at the filter's magnitude, S |H| at the model's -5 dBm figures, is over one, the
# self loop has gain over one under drive, and the input must pull in a loop that would run at its own
# frequency. There codes that led by 8.7 and 9 degrees free-ran at fast_cold (design notes, the loop
# free-ran at fast_cold near 29.75 GHz), while a lag of 23 degrees at slow_cold, where S |H| is under
# one, divides.
LEAD_BUDGET_DEG = 7.0

# Where the loop's quiescent return at 3 f_out is larger than this and its phase lies in this
# interval, the output's third harmonic is regenerated (third_regenerates). Fitted to the
# band_30g runs at tt, and the lower bound moved from -16 to -22 degrees, where runs at tt with
# the time step at 0.25 ps crossed three times at -16.0, -16.9 and -20.1 degrees (design notes,
# the output crossed zero three times near 30 GHz, and three crossings near 30.5 GHz with a finer
# time step).
THIRD_RETURN_MAX = 0.205
THIRD_KEEP_OUT_DEG = (-22.0, 2.0)


def self_loop_phase_deg(f_out, wiring_deg, delay_s, mixer_deg, f_filter, follower_deg):
    """Total phase of the self loop at f_out, in degrees (lag is negative).

    This is Safarian and Heydari, "Design and Analysis of a Distributed
    Regenerative Frequency Divider Using a Distributed Mixer", Section 2.3,
    equation 10, with the wiring polarity and the mixer cells' LO-to-IF phase
    written out. wiring_deg is 180 for straight wiring, because the switching
    pair inverts, and 0 for crossed. delay_s is the group delay of the lines
    and the delay line (seconds, from an AC run), and f_filter is the pole
    f_F of the loop filter in Hz. Arrays broadcast.

    The common-emitter pole of equation 10 is left out on purpose. That node
    is a virtual ground for the self term, so its pole only scales P.
    """
    return (wiring_deg
            - 360.0 * f_out * delay_s
            + mixer_deg
            - np.degrees(np.arctan(f_out / f_filter))
            + follower_deg)


def phase_error_deg(total_deg):
    """Self-loop phase error D, the total phase wrapped to (-180, 180] degrees."""
    total = np.asarray(total_deg, dtype=float)
    if not np.all(np.isfinite(total)):
        raise ValueError(f"loop phase is not finite: {total_deg!r}")

    # mod can round a tiny negative angle up to exactly 360
    error = 180.0 - np.mod(180.0 - total, 360.0)
    error = np.where(error <= -180.0, error + 360.0, error)
    return error if error.ndim else float(error)


def growth(S, P, error_deg):
    """Largest real growth factor of the driven loop, and whether it locks.

    Around the loop a small output phasor x returns as
    |S| e^{jD} x + |P| e^{j phi} conj(x), with D the self-loop phase error in
    degrees. Only the magnitudes of S and P are used, because phi just sets
    the output phase theta at which the loop locks.

    In the square-wave limit of Safarian and Heydari, "Design and Analysis of
    a Distributed Regenerative Frequency Divider Using a Distributed Mixer",
    Section 2.2, equation 8, S comes from (4/pi) I0 and P from (4/(2 pi)) I1.
    We drop the third term of equation 8, (2/(6 pi)) I1 e^{-j2 theta}. It comes
    from the LO's third harmonic, is linear in neither x nor conj(x), and is
    1/6 of the weight of P.

    A locked output x = e^{j theta} must return as lambda x with lambda real,
    so |S| e^{jD} + |P| e^{j(phi - 2 theta)} = lambda. Since theta is free, the
    imaginary part vanishes for some theta exactly when |S sin D| <= |P|, and
    then

        lambda = |S| cos D + sqrt(|P|^2 - |S|^2 sin^2 D).

    These are the eigenvalues of the map as a real 2x2 matrix on (Re x, Im x),
    with trace 2 |S| cos D and determinant |S|^2 - |P|^2.

    Returns (lambda, locked). lambda is nan when the eigenvalues are complex,
    so the output phase keeps turning and the loop runs off f_in/2. locked is
    True when lambda is real and positive. The output then grows from noise
    if lambda > 1.

    For |P| < |S| this means |D| <= asin(|P|/|S|). Near |D| = 180 degrees the
    roots are real again but both negative, and locked is False there.
    For |P| >= |S| the determinant is not positive, so lambda >= 0 at every D
    and a locked solution exists for any D (except lambda = 0 at |P| = |S|,
    D = 180). In that case the self term adds to the growth (lambda > |P|)
    exactly when cos D > |S|/(2|P|). This tends to the +/-90 degree interval
    of Section 2.3, equation 11, as |S|/|P| goes to zero.
    """
    s, p = abs(S), abs(P)
    angle = math.radians(error_deg)
    radicand = p * p - (s * math.sin(angle)) ** 2
    if not math.isfinite(radicand):
        raise ValueError(f"growth needs finite S, P and D, got {S!r}, {P!r}, {error_deg!r}")
    if radicand < 0.0:
        return math.nan, False

    lam = s * math.cos(angle) + math.sqrt(radicand)
    return lam, lam > 0.0


def lock_window_deg(S, P):
    """Largest |D| in degrees for which the loop locks.

    This is asin(|P|/|S|) when |P| < |S|. Otherwise we return 90, the interval
    of Safarian and Heydari, "Design and Analysis of a Distributed Regenerative
    Frequency Divider Using a Distributed Mixer", Section 2.3, equation 11.
    The two agree at |P| = |S|. Note that for |P| >= |S| a locked solution
    exists at any D (see growth), and 90 degrees is where the self term stops
    helping in the P-dominated limit.
    """
    s, p = abs(S), abs(P)
    if not (math.isfinite(s) and math.isfinite(p)) or s == p == 0.0:
        raise ValueError(f"lock window needs finite S and P, not both zero, got {S!r}, {P!r}")
    if p < s:
        return math.degrees(math.asin(p / s))
    return 90.0


def third_regenerates(third_return):
    """Whether a code's quiescent loop return at 3 f_out regenerates the output's third harmonic.

    A loop of delay and an inversion is in phase at every odd multiple of the
    frequency at which it is in phase, and the single-pole filter takes only
    part of that away, so near the top of the band the self loop at 3 f_out
    comes near zero phase as well. There, in the divider's runs at tt from
    29.5 to 30.25 GHz at code 0, the output's third harmonic grew to about
    half the fundamental with its crest on the fundamental's, and out_p - out_n
    crossed zero three times each half-period, while codes of the same
    frequencies with a smaller return there divided cleanly. third_return is
    the complex return ratio (blocks.third_returns). The interval is fitted to
    those runs, and to runs from 30.45 to 30.7 GHz with a 0.25 ps time step,
    and is not symmetric about zero phase. The return is taken
    without drive, which may account for that; it was not checked.
    """
    low, high = THIRD_KEEP_OUT_DEG
    phase = math.degrees(np.angle(third_return))
    return bool(abs(third_return) > THIRD_RETURN_MAX and low < phase < high)


def pick_code(f_out, f_filter_by_code, wiring_deg, delay_s, mixer_deg, follower_deg, S=None, P=None,
              third_return=None):
    """Trim code for the loop, and the signed phase error D it leaves.

    f_filter_by_code holds f_F in Hz for codes 0 to 15. Without S and P this is
    the code whose error is nearest zero. With them, it is the code of largest
    growth among those within RESIDUAL_BUDGET_DEG, with the filter's own
    magnitude at f_out scaling both terms. Near zero error the growth hardly
    changes with D, while each code of lag costs a few percent of loop gain, so
    the phase alone would spend gain for no margin. If no code within the
    budget locks, the nearest one is taken. Errors or growths within a hair of each
    other count as a tie, and a tie goes to the lower code (higher f_F, so more
    loop gain). With third_return, the loop's return at 3 f_out for each code,
    codes where it regenerates the third harmonic (third_regenerates) are left
    out. Where every code within the budget regenerates, the code of smallest
    error among the others is taken, even outside the budget; where every code
    regenerates, the choice is made as without third_return.
    Where the chosen code's self term at the filter's magnitude, S |H|, is above
    one, so that the self loop has gain over one under drive, a lead over
    LEAD_BUDGET_DEG is not kept: the choice is made again among the codes within the budget
    that lead by no more than that, and stands as it was if there is none.
    Returns (code, residual_deg).
    """
    f_filter = np.asarray(f_filter_by_code, dtype=float)
    if f_filter.shape != (CODES,):
        raise ValueError(f"need f_F for {CODES} codes, got shape {f_filter.shape}")
    if not np.all(np.isfinite(f_filter) & (f_filter > 0.0)):
        raise ValueError(f"f_F must be finite and positive, got {f_filter.tolist()}")

    total = self_loop_phase_deg(f_out, wiring_deg, delay_s, mixer_deg, f_filter, follower_deg)
    error = phase_error_deg(total)
    distance = np.abs(error)
    nearest = int(np.flatnonzero(distance <= distance.min() + TIE_DEG)[0])
    if S is None or P is None:
        return nearest, float(error[nearest])

    gain = 1.0 / np.sqrt(1.0 + (f_out / f_filter) ** 2)
    within = np.flatnonzero(distance <= RESIDUAL_BUDGET_DEG)
    if third_return is not None:
        if len(third_return) != CODES:
            raise ValueError(f"need the return at 3 f_out for {CODES} codes, got {len(third_return)}")
        clear = np.array([not third_regenerates(value) for value in third_return])
        inside = within[clear[within]]
        if inside.size:
            within = inside
        elif clear.any():
            code = int(np.flatnonzero(clear & (distance <= distance[clear].min() + TIE_DEG))[0])
            return code, float(error[code])

    def most_growth(codes):
        best, best_growth = None, None
        for code in codes:
            lam, locked = growth(S * gain[code], P * gain[code], error[code])
            if locked and (best_growth is None or lam > best_growth * (1.0 + 1e-12)):
                best, best_growth = int(code), lam
        return best

    best = most_growth(within)
    if best is None:
        return nearest, float(error[nearest])
    if abs(S) * gain[best] > 1.0 and error[best] > LEAD_BUDGET_DEG:
        held = most_growth(within[error[within] <= LEAD_BUDGET_DEG])
        if held is not None:
            best = held
    return best, float(error[best])


def pole_shift_hz(n, f_in, delta_t_d):
    """Shift of f_F in Hz that holds the loop phase after a line-delay error.

    n sections each gain delta_t_d seconds of delay, and f_in is in Hz. This
    is Safarian and Heydari, "Design and Analysis of a Distributed
    Regenerative Frequency Divider Using a Distributed Mixer", Section 2.3,
    equation 13, delta omega = 2 n omega^2 delta t_d (rad/s), with the pole
    at the output frequency. Note that equations 10 and 12 give equation 13
    only when omega is the frequency at which the loop phase is taken, which
    is the output, omega = pi f_in (the text uses omega_n for the input). In
    Hz the shift is pi n f_in^2 delta_t_d, and a longer delay needs a higher
    pole. For example, two sections 0.2 ps slow at a 28 GHz input need f_F
    raised by about 0.99 GHz.
    """
    omega = math.pi * f_in
    return 2.0 * n * omega**2 * delta_t_d / (2.0 * math.pi)


LEVEL_STEP_DB = 0.05
TABLE_KEYS = ("level_dbm", "S", "P", "R", "mixer_deg", "third_deg", "crest")
PHASE_POINTS = 3600


def loop_gain(S, P, R, third_deg, error_deg):
    """Real loop gain of the driven loop with all three terms, and whether it locks.

    Safarian and Heydari, "Design and Analysis of a Distributed Regenerative
    Frequency Divider Using a Distributed Mixer", Section 2.2, equation 8: at
    an output phase theta the returned phasor is the self term (I_DC), the
    injected term (I_RF e^{j theta}) and the injected current mixed with the
    LO's third harmonic (I_RF e^{-j 3 theta} against the output). Here S, P
    and R are those terms' magnitudes round the loop, and error_deg is the
    self-loop phase error D. Divided by the output phasor, the return is

        lambda(phi) = e^{jD} (S + P e^{j phi} + R e^{j third} e^{-j phi})

    with phi twice the output phase, up to a constant. third_deg is arg P +
    arg R - 2 arg S, the one phase among the terms that theta cannot take
    out. The loop holds an output where lambda is real and positive, and we
    solve for those phi numerically, as the reference does. Returns
    (lambda, locked), lambda the largest such root (nan when there is none).
    With R = 0 this is growth.
    """
    values = (S, P, R, third_deg, error_deg)
    if not all(isinstance(v, (int, float, np.floating)) and math.isfinite(v) for v in values):
        raise ValueError(f"loop gain needs finite S, P, R and phases, got {values!r}")
    if min(S, P, R) < 0:
        raise ValueError("S, P and R are magnitudes and must not be negative")

    turn = np.exp(1j * math.radians(error_deg))
    third = np.exp(1j * math.radians(third_deg))

    def returned(phi):
        return turn * (S + P * np.exp(1j * phi) + R * third * np.exp(-1j * phi))

    # half a step off the grid, so that no root falls exactly on a grid point or on the wrap
    phi = np.linspace(0.0, 2.0 * math.pi, PHASE_POINTS + 1) + math.pi / PHASE_POINTS
    imaginary = returned(phi).imag
    roots = []
    for k in np.flatnonzero(np.sign(imaginary[:-1]) != np.sign(imaginary[1:])):
        root = brentq(lambda x: returned(x).imag, phi[k], phi[k + 1]) if imaginary[k + 1] else phi[k + 1]
        roots.append(returned(root).real)
    roots += [returned(x).real for x in phi[:-1][imaginary[:-1] == 0.0]]
    positive = [root for root in roots if root > 0.0]
    if not positive:
        return math.nan, False
    return float(max(positive)), True


def crest_factor(harmonics, transfer, points=720):
    """The output's cycle peak over its fundamental, from the IF's harmonics and the path to the output.

    harmonics maps each harmonic order of f_out to the IF phasor there, and
    transfer to the complex transfer from the IF to the output. The peak is
    the smaller of the positive and the negative one, as the lock criterion
    reads it.
    """
    if 1 not in harmonics or not set(harmonics) <= set(transfer):
        raise ValueError(f"need the fundamental and a transfer at every order, got {sorted(harmonics)} "
                         f"and {sorted(transfer)}")
    phases = np.linspace(0.0, 2.0 * math.pi, points, endpoint=False)
    output = sum((harmonics[order] * transfer[order] * np.exp(1j * order * phases)).real for order in harmonics)
    fundamental = abs(harmonics[1] * transfer[1])
    if not (np.all(np.isfinite(output)) and fundamental > 0.0):
        raise ValueError("the output's harmonics must be finite, with a fundamental")
    return float(min(output.max(), -output.min()) / fundamental)


def level_tables(rows):
    """The cell's terms against drive level for each LO amplitude, checked, levels rising.

    rows holds one mapping per level and amplitude with amplitude and the keys
    of TABLE_KEYS (S, P and R as magnitudes, mixer_deg the cell's LO-to-IF
    phase, third_deg as in loop_gain, crest as in crest_factor). Every
    amplitude must have the same levels. Returns {amplitude: table}, each
    table a dict of numpy arrays, phases unwrapped along the levels.
    """
    rows = list(rows)
    if len(rows) < 4:
        raise ValueError(f"need the cell at two levels and two amplitudes or more, got {len(rows)} rows")
    for index, row in enumerate(rows):
        missing = [key for key in TABLE_KEYS + ("amplitude",) if key not in row]
        if missing:
            raise ValueError(f"level row {index}: missing {', '.join(missing)}")
        for key in TABLE_KEYS + ("amplitude",):
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise ValueError(f"level row {index}: {key} must be a finite number, got {value!r}")
        if min(row["S"], row["P"], row["R"]) < 0 or row["amplitude"] <= 0 or row["crest"] <= 0:
            raise ValueError(f"level row {index}: S, P and R must not be negative, amplitude and crest must be positive")

    tables = {}
    for amplitude in sorted({row["amplitude"] for row in rows}):
        group = sorted((row for row in rows if row["amplitude"] == amplitude), key=lambda row: row["level_dbm"])
        table = {key: np.array([float(row[key]) for row in group]) for key in TABLE_KEYS}
        if len(group) < 2 or np.any(np.diff(table["level_dbm"]) <= 0):
            raise ValueError(f"levels at {amplitude * 1e3:g} mV are too few or repeat: {table['level_dbm'].tolist()}")
        for key in ("mixer_deg", "third_deg"):
            table[key] = np.degrees(np.unwrap(np.radians(table[key])))
        tables[amplitude] = table
    first = next(iter(tables.values()))["level_dbm"]
    if len(tables) < 2 or any(not np.array_equal(table["level_dbm"], first) for table in tables.values()):
        raise ValueError("need two LO amplitudes or more, every one at the same levels")
    return tables


def driven_gain(table, level_dbm, scale, residual_deg, code_phase_deg):
    """Loop gain of the driven loop at one input level and LO amplitude, and whether it locks (loop_gain).

    The cell's terms at level_dbm are interpolated linearly in level, and scale
    carries them round the loop at the picked code (lines, both cells, filter
    and follower). residual_deg is the phase error that picked the code, when
    the cell's phase was code_phase_deg, so the cell's phase change from there
    is added to it.
    """
    levels = table["level_dbm"]
    if not levels[0] <= level_dbm <= levels[-1]:
        raise ValueError(f"{level_dbm:+.2f} dBm is outside the table's {levels[0]:+.1f} to {levels[-1]:+.1f} dBm")

    def at(key):
        return float(np.interp(level_dbm, levels, table[key]))

    error = residual_deg + at("mixer_deg") - code_phase_deg
    return loop_gain(scale * at("S"), scale * at("P"), scale * at("R"), at("third_deg"), error)


def held_peak(tables, level_dbm, scale, residual_deg, code_phase_deg):
    """Output cycle peak that the driven loop holds at one level, in the units of the amplitudes.

    The loop starts when its gain at the smallest amplitude is above 1, and it
    settles where the pair's compression brings the gain down to 1, found by
    interpolating the gain linearly between the amplitudes. The output's peak
    is that amplitude times the crest factor there. Where the gain is still
    above 1 at the largest amplitude, that amplitude's peak is returned, a
    lower bound. A loop that does not start holds 0.
    """
    amplitudes = sorted(tables)
    gains = []
    for amplitude in amplitudes:
        gain, locked = driven_gain(tables[amplitude], level_dbm, scale, residual_deg, code_phase_deg)
        gains.append(gain if locked else 0.0)

    def crest(amplitude):
        return float(np.interp(level_dbm, tables[amplitude]["level_dbm"], tables[amplitude]["crest"]))

    if gains[0] <= 1.0:
        return 0.0
    for k in range(1, len(amplitudes)):
        if gains[k] <= 1.0:
            share = (gains[k - 1] - 1.0) / (gains[k - 1] - gains[k])
            amplitude = amplitudes[k - 1] + share * (amplitudes[k] - amplitudes[k - 1])
            return amplitude * (crest(amplitudes[k - 1]) + share * (crest(amplitudes[k]) - crest(amplitudes[k - 1])))
    return amplitudes[-1] * crest(amplitudes[-1])


def min_input_dbm(tables, scale, residual_deg, code_phase_deg, criterion):
    """Lowest input level at which the driven loop starts and holds an output peak of criterion.

    The condition is solved on a 0.05 dB grid from the tables' lowest level up.
    Returns (level, bound): bound is "below" when the loop already holds at the
    lowest level (the figure is then an upper bound), and "none" with level
    None when it never holds up to the highest level.
    """
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise ValueError(f"loop scale must be finite and positive, got {scale!r}")
    if not (math.isfinite(residual_deg) and math.isfinite(code_phase_deg) and criterion > 0):
        raise ValueError(f"phases must be finite and the criterion positive, got {residual_deg!r}, "
                         f"{code_phase_deg!r} and {criterion!r}")
    levels = next(iter(tables.values()))["level_dbm"]
    low, high = levels[0], levels[-1]
    for level in np.linspace(low, high, int(round((high - low) / LEVEL_STEP_DB)) + 1):
        if held_peak(tables, level, scale, residual_deg, code_phase_deg) >= criterion:
            return float(level), ("below" if level == low else "")
    return None, "none"


def delay_error_codes(code, f_filter_by_code, f_in, sections, section_delay_s, error=0.05):
    """Codes the model moves for a section-delay error of plus and minus error, as (slow, fast).

    The pole shift of equation 13 (pole_shift_hz) moves f_F of the picked
    code, and the code whose f_F is nearest the shifted pole is taken. A slow
    line needs a higher pole, so a lower code.
    """
    f_filter = np.asarray(f_filter_by_code, dtype=float)
    if f_filter.shape != (CODES,) or not np.all(np.isfinite(f_filter) & (f_filter > 0.0)):
        raise ValueError(f"need {CODES} finite, positive f_F")
    moves = []
    for sign in (1.0, -1.0):
        target = f_filter[code] + pole_shift_hz(sections, f_in, sign * error * section_delay_s)
        moves.append(int(np.argmin(np.abs(f_filter - target))) - code)
    return tuple(moves)


def read_blocks(path):
    """Block figures from the JSON file, checked."""
    with open(path) as file:
        blocks = json.load(file)
    if not isinstance(blocks, dict):
        raise ValueError("expected a JSON object")

    missing = [key for key in KEYS if key not in blocks]
    if missing:
        raise ValueError(f"missing key {', '.join(missing)}")
    unknown = sorted(set(blocks) - set(KEYS) - {"S", "P"})
    if unknown:
        raise ValueError(f"unknown key {', '.join(unknown)}")
    if ("S" in blocks) != ("P" in blocks):
        raise ValueError("S and P must be given together")
    if not isinstance(blocks["f_filter"], list) or len(blocks["f_filter"]) != CODES:
        raise ValueError(f"f_filter must be a list of {CODES} poles in Hz")

    for key, value in blocks.items():
        for number in value if key == "f_filter" else [value]:
            # JSON true and false would pass as 1 and 0
            if (isinstance(number, bool) or not isinstance(number, (int, float))
                    or not math.isfinite(number)):
                raise ValueError(f"{key} must hold finite numbers, got {number!r}")

    if blocks["f_in"] <= 0 or min(blocks["f_filter"]) <= 0:
        raise ValueError("f_in and f_filter must be positive")
    if "S" in blocks and (blocks["S"] < 0 or blocks["P"] < 0):
        raise ValueError("S and P are magnitudes and must not be negative")
    return blocks


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m slate.model blocks.json", file=sys.stderr)
        return 2

    try:
        blocks = read_blocks(args[0])
        code, residual = pick_code(blocks["f_in"] / 2.0, blocks["f_filter"], blocks["wiring_deg"],
                                   blocks["delay_s"], blocks["mixer_deg"], blocks["follower_deg"],
                                   blocks.get("S"), blocks.get("P"))
        window = lock_window_deg(blocks["S"], blocks["P"]) if "S" in blocks else None
    except (OSError, ValueError) as error:
        print(f"slate.model: {args[0]}: {error}", file=sys.stderr)
        return 2

    print(f"code = {code}")
    print(f"residual_deg = {residual:.3f}")
    if window is not None:
        print(f"lock_window_deg = {window:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
