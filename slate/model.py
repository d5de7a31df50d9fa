"""Loop-phase model of SLATE and the choice of filter trim code."""

import json
import math
import sys

import numpy as np

CODES = 16
TIE_DEG = 1e-9

# residual phase error that the code may leave, against a window of about 20 degrees near -8 dBm
RESIDUAL_BUDGET_DEG = 15.0
KEYS = ("f_in", "wiring_deg", "delay_s", "mixer_deg", "follower_deg", "f_filter")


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


def pick_code(f_out, f_filter_by_code, wiring_deg, delay_s, mixer_deg, follower_deg, S=None, P=None):
    """Trim code for the loop, and the signed phase error D it leaves.

    f_filter_by_code holds f_F in Hz for codes 0 to 15. Without S and P this is
    the code whose error is nearest zero. With them, it is the code of largest
    growth among those within RESIDUAL_BUDGET_DEG, with the filter's own
    magnitude at f_out scaling both terms. Near zero error the growth hardly
    changes with D, while each code of lag costs a few percent of loop gain, so
    the phase alone would spend gain for no margin. If no code within the
    budget locks, the nearest one is taken. Errors or growths within a hair of each
    other count as a tie, and a tie goes to the lower code (higher f_F, so more
    loop gain). Returns (code, residual_deg).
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
    best, best_growth = nearest, None
    for code in np.flatnonzero(distance <= RESIDUAL_BUDGET_DEG):
        lam, locked = growth(S * gain[code], P * gain[code], error[code])
        if locked and (best_growth is None or lam > best_growth * (1.0 + 1e-12)):
            best, best_growth = int(code), lam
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
