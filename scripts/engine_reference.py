"""Bit-exact numpy reference of the Jiaro engine (rtl/jiaro_engine.sv)."""

import glob
import os
import sys

import numpy as np

# LMS steps of rtl/jiaro_lms.sv, as powers of two, and their boost: 2^BOOST
# larger for the first 2^BOOST_BITS updates after cal_enable rises or the
# origin is taken again
STEP = {"w0": 7, "g": 15, "w2": 14, "w3": 13, "w4": 10}
BOOST = 3
BOOST_BITS = 15

G_BITS = 26
WEIGHT_BITS = 32
VARIANCE_MIN = 574
WINDOW = 1024
SAMPLE_LIMIT = 8191
TURN = 7680
SETTLE_WORDS = 4
ALIGN_WORDS = 16
ORIGIN_WORDS = 4096

# Clock edges from the first edge that sees rst_n high: the engine's reset
# synchroniser and the front end's own take four, a word leaves the sinc2
# every 16 edges, and its dout appears 26 edges after that.
FRONT_START = 4
DOUT_EDGE = 45

ODD_BITS = 0b010101010101010

WEIGHTS = ("w0", "g", "w2", "w3", "w4")


def decode(q):
    """Ring phase 0..29 of each 15-bit latch word, as rtl/jiaro_decode.sv."""
    thermo = np.asarray(q, dtype=np.int64) ^ ODD_BITS
    bits = (thermo[..., None] >> np.arange(15)) & 1
    ones = bits.sum(axis=-1)
    b0, b1, b14 = bits[..., 0], bits[..., 1], 1 - bits[..., 14]
    filling = (b0 & b1) | (b0 & b14) | (b1 & b14)
    phase = np.where(filling == 1, ones - 1, 29 - ones)
    phase = np.where(thermo == 0b100000000000001, 29, phase)
    phase = np.where(thermo == 0b011111111111110, 14, phase)
    return phase


_decode_table = None


def _wrap(value, bits):
    half = 1 << (bits - 1)
    return ((value + half) & ((1 << bits) - 1)) - half


def frontend_channel(q):
    """Words and slip edge of one channel from per-clock latch words.

    q[i] is the word sampled at edge i, counted from the first edge that sees
    rst_n high. Returns (words, slip_edge): the sinc2 words in order, and the
    front-end edge after which the sticky slip flag is set (None if never).
    """
    words, slip_edges = frontend_slips(q)
    return words, slip_edges[0] if slip_edges else None


def frontend_slips(q):
    """Words and every slip of one channel, as frontend_channel.

    Returns (words, slip_edges), with the front-end edges after which the
    count tracker's slipped output is high, one for every step judged a slip.
    """
    global _decode_table
    if _decode_table is None:
        _decode_table = decode(np.arange(1 << 15))
    q = np.asarray(q, dtype=np.int64)[FRONT_START:]
    edges = len(q)
    phase = np.full(edges, _decode_table[0], dtype=np.int64)
    phase[2:] = _decode_table[q[:edges - 2] & 0x7fff]

    # advance after edge e, for e >= 4
    advance = np.zeros(edges, dtype=np.int64)
    advance[4:] = np.mod(phase[3:edges - 1] - phase[2:edges - 2], 30)

    # count step after edge e, for e >= 5
    delta = np.zeros(edges, dtype=np.int64)
    step = advance[4:edges - 1] - advance[3:edges - 2]
    step = np.where(step > 14, step - 30, np.where(step < -15, step + 30, step))
    delta[5:] = step

    total = np.concatenate(([0], np.cumsum(delta)[:-1]))
    count = _wrap(total, 8)

    # slip judged on the step leaving each edge
    large = (np.abs(delta) > 12) & (np.arange(edges) >= 6)
    overflow = (count + delta > 127) | (count + delta < -128)
    slip_edges = [int(edge) + 1 for edge in np.flatnonzero(large | overflow)]

    # sinc2: integrals after edge e, word m from integral2 after edge 16 m + 14
    integral1 = np.concatenate(([0], np.cumsum(count)[:-1]))
    integral2 = np.concatenate(([0], np.cumsum(integral1)[:-1]))
    words = (edges - 16) // 16 + 1 if edges >= 16 else 0
    taps = integral2[16 * np.arange(words) + 14]
    comb1 = taps - np.concatenate(([0], taps[:-1]))
    comb2 = comb1 - np.concatenate(([0], comb1[:-1]))
    return _wrap(comb2, 16), slip_edges


def _round_shift(value, shift):
    return (value + (1 << (shift - 1))) >> shift


def _limit(value, bound):
    return bound if value > bound else -bound if value < -bound else value


def _saturate(value, bits):
    top = 1 << (bits - 1)
    return top - 1 if value >= top else -top if value < -top else value


def _limit16(value):
    return 32767 if value > 32767 else -32768 if value < -32768 else value


def apply(raw, d):
    """Exact correction y(d) of the engine for integer samples d after the origin.

    raw holds the raw weight registers w2, w3 and w4 (a dict, as returned by
    run); d is an integer array. Samples are limited to +-8191 as in the RTL.
    """
    d = np.clip(np.asarray(d, dtype=np.int64), -SAMPLE_LIMIT, SAMPLE_LIMIT)
    w2q, w3q, w4q = (int(raw[name]) >> 14 for name in ("w2", "w3", "w4"))
    u = 4 * d
    u2 = (u * u + (1 << 14)) >> 15
    sum3 = w3q + ((u * w4q + (1 << 14)) >> 15)
    sum2 = w2q + ((u * sum3 + (1 << 14)) >> 15)
    return np.clip(d + ((-u2 * sum2 + (1 << 17)) >> 18), -32768, 32767)


def weights_real(raw):
    """Real weights from the raw registers.

    y = D - w2 D^2 - w3 D^3 - w4 D^4 with D in LSB of the 16-bit word after
    the origin, e = 2 (1 + g) y_half - y_main - w0 with w0 in LSB.
    """
    scale = 2.0 ** 30
    return {
        "w0": np.asarray(raw["w0"], dtype=float) / 2.0 ** 16,
        "g": np.asarray(raw["g"], dtype=float) / scale,
        "w2": np.asarray(raw["w2"], dtype=float) / scale / 8192.0,
        "w3": np.asarray(raw["w3"], dtype=float) / scale / 8192.0 ** 2,
        "w4": np.asarray(raw["w4"], dtype=float) / scale / 8192.0 ** 3,
    }


def run_words(word_main, word_half, cal_enable, slip_before=None):
    """Origin and LMS from the front end's words on.

    word_main, word_half: sinc2 words; cal_enable: cal_enable as sampled for
    each word (at its dout); slip_before[m] marks a slip after word m-1's
    clock and up to word m's own. Returns per-word arrays: dout,
    updating, settled, the origin after word m's acquisition step,
    origin_valid as word m finds it (high from the first word after the
    average, as settled), and the raw weights w0, g, w2, w3, w4 after the
    update from word m. The polynomial of word m uses w2 and w4 after the update from word m-2
    and w3 after the one from word m-3, and its error g and w0 after the
    update from word m-1. Every sample is centred on the origin after its
    own word's step, so the word that completes the average already leaves
    with the new origin.
    """
    words = len(word_main)
    word_main = [int(value) for value in word_main]
    word_half = [int(value) for value in word_half]
    cal_enable = [bool(value) for value in cal_enable]
    slip_before = [False] * words if slip_before is None else [bool(v) for v in slip_before]

    out = {name: np.zeros(words, dtype=np.int64) for name in
           ("dout", "updating", "settled", "origin", "origin_valid") + WEIGHTS}

    state, count, align_sum, align, origin_sum, origin = "settle", 0, 0, 0, 0, 0
    weight = dict.fromkeys(WEIGHTS, 0)
    history = [dict(weight), dict(weight), dict(weight)]
    level_sum = power_sum = level_words = 0
    sum_final = power_final = level_mean = level_power = 0
    level_pending = level_squared = level_ok = False
    mean_square = 0
    cal_enable_last = False
    boost_words = 0

    for m in range(words):
        # origin block: the word's step, then its sample
        if slip_before[m]:
            state, count = "settle", 0
        settled = state == "run"
        main_aligned = word_main[m] - align
        if state == "settle":
            count += 1
            if count == SETTLE_WORDS:
                state, count = "align", 0
        elif state == "align":
            align_sum = (0 if count == 0 else align_sum) + word_main[m] - word_half[m]
            count += 1
            if count == ALIGN_WORDS:
                align = TURN * ((align_sum + ALIGN_WORDS * TURN // 2) // (ALIGN_WORDS * TURN))
                state, count = "average", 0
        elif state == "average":
            origin_sum = (0 if count == 0 else origin_sum) + 2 * word_half[m] - main_aligned
            count += 1
            if count == ORIGIN_WORDS:
                origin = _round_shift(origin_sum, 12)
                state, count = "run", 0
        d_main = _limit(main_aligned - origin, SAMPLE_LIMIT)
        d_half = _limit(word_half[m] - origin, SAMPLE_LIMIT)
        out["origin"][m] = origin
        out["origin_valid"][m] = settled
        out["settled"][m] = settled

        # level verdict of a window closed two words back, slots 0 to 6
        level_mean = (sum_final + 512) >> 10
        level_power = (power_final + 512) >> 10
        if level_squared:
            level_ok = level_power - mean_square > VARIANCE_MIN
            level_squared = False

        # polynomial with w2 and w4 from two updates back and w3 from three,
        # error with g and w0 from the last update
        w2q, w4q = history[-2]["w2"] >> 14, history[-2]["w4"] >> 14
        w3q = history[-3]["w3"] >> 14
        gq = weight["g"] >> 14
        u_main, u_half = 4 * d_main, 4 * d_half
        u2_main = _round_shift(u_main * u_main, 15)
        u2_half = _round_shift(u_half * u_half, 15)
        u3_main = _round_shift(u2_main * u_main, 15)
        u4_main = _round_shift(u2_main * u2_main, 15)
        y = []
        for u, u2, d in ((u_half, u2_half, d_half), (u_main, u2_main, d_main)):
            sum3 = w3q + _round_shift(u * w4q, 15)
            sum2 = w2q + _round_shift(u * sum3, 15)
            y.append(_limit16((d << 18) - u2 * sum2 + (1 << 17) >> 18))
        y_half, y_main = y
        out["dout"][m] = y_main
        error = _limit16((2 * y_half * gq + ((2 * y_half - y_main) << 16) + (1 << 15)
                          - weight["w0"]) >> 16)

        # slot 15: decision, window bookkeeping, squaring of a closed window
        mean_square = _round_shift(level_mean * level_mean, 15)
        updating = cal_enable[m] and settled and level_ok
        out["updating"][m] = updating
        if not settled or (cal_enable[m] and not cal_enable_last):
            boost_words = 0
        cal_enable_last = cal_enable[m]
        boosted = boost_words < 1 << BOOST_BITS
        if updating and boosted:
            boost_words += 1
        shift = BOOST if boosted else 0
        if not settled:
            level_sum = power_sum = level_words = 0
            level_pending = level_squared = level_ok = False
        else:
            level_squared, level_pending = level_pending, level_words == WINDOW - 1
            if level_words == WINDOW - 1:
                sum_final, power_final = level_sum + u_main, power_sum + u2_main
                level_sum = power_sum = level_words = 0
            else:
                level_sum += u_main
                power_sum += u2_main
                level_words += 1

        # update from this word
        if updating:
            weight["w0"] = _saturate(weight["w0"] + (error << (16 - STEP["w0"] + shift)), WEIGHT_BITS)
            for name, regressor in (("g", u_main), ("w2", u2_main), ("w3", u3_main),
                                    ("w4", u4_main)):
                bits = G_BITS if name == "g" else WEIGHT_BITS
                weight[name] = _saturate(weight[name]
                                         - (error * regressor << (15 - STEP[name] + shift)), bits)
        history = history[1:] + [dict(weight)]
        for name in WEIGHTS:
            out[name][m] = weight[name]
    return out


def run(q_main, q_half, cal_enable):
    """Whole engine from per-clock latch words.

    q_main, q_half: uint16 latch words, cal_enable: 0/1, one entry per rising
    clock edge from the first edge that sees rst_n high. Returns per-word
    arrays: word_main, word_half (front end), and everything run_words
    returns, for each word whose dout the record reaches.
    """
    q_main = np.asarray(q_main)
    q_half = np.asarray(q_half)
    cal_enable = np.asarray(cal_enable)
    edges = min(len(q_main), len(q_half), len(cal_enable))
    words = max(0, (edges - 1 - DOUT_EDGE) // 16 + 1)

    word_main, slip_main = frontend_slips(q_main[:edges])
    word_half, slip_half = frontend_slips(q_half[:edges])
    word_main, word_half = word_main[:words], word_half[:words]

    # A slip at front-end edge r is seen by the origin block in the clock
    # after it and restarts the acquisition at word r // 16.
    slip_before = np.zeros(words, dtype=bool)
    for edge in slip_main + slip_half:
        if edge // 16 < words:
            slip_before[edge // 16] = True

    enable = cal_enable[DOUT_EDGE + 16 * np.arange(words)]
    out = run_words(word_main, word_half, enable, slip_before)
    out["word_main"] = word_main
    out["word_half"] = word_half
    return out


FIELDS = ("word_main", "word_half", "origin", "origin_valid", "settled", "dout", "updating") + WEIGHTS


def compare(folder):
    """Compare the records of each case in folder with the reference.

    Each case has NAME.latch (one little-endian 32-bit word per clock: q_main
    in bits 0 to 14, q_half in 16 to 30, cal_enable in 31) and NAME.words (one
    line per word: the fields of FIELDS). The bench writes a word once its
    weights have settled, so the record may end up to two words short of the
    reference. Returns the number of words whose fields differ, any other
    missing or extra word counting as one.
    """
    cases = sorted(glob.glob(os.path.join(folder, "*.latch")))
    if not cases:
        raise SystemExit("no records in %s" % folder)
    total = 0
    for latch in cases:
        name = os.path.splitext(latch)[0]
        clocks = np.fromfile(latch, dtype="<u4").astype(np.int64)
        rtl = np.loadtxt(name + ".words", dtype=np.int64, ndmin=2)
        if clocks.size == 0 or rtl.shape[0] == 0 or rtl.shape[1] != len(FIELDS):
            raise SystemExit("%s: empty or garbled record" % name)
        out = run(clocks & 0x7fff, (clocks >> 16) & 0x7fff, clocks >> 31)
        words = min(len(rtl), len(out["dout"]))
        differ = np.zeros(words, dtype=bool)
        for column, field in enumerate(FIELDS):
            differ |= rtl[:words, column] != out[field][:words]
        mismatches = (int(differ.sum()) + max(0, len(out["dout"]) - len(rtl) - 2)
                      + max(0, len(rtl) - len(out["dout"])))
        first = int(np.flatnonzero(differ)[0]) if differ.any() else None
        print("%s: %d words, %d mismatches%s" % (os.path.basename(name), words, mismatches,
              "" if first is None else ", first at word %d" % first))
        total += mismatches
    return total


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "compare":
        raise SystemExit("usage: engine_reference.py compare FOLDER")
    print("reference_mismatches = %d" % compare(sys.argv[2]))
