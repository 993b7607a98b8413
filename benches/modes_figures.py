from figures import count_sweep, held, of_kind
from measure import (MeasureError, count_misses, decode, figure, inl, nominal_lsb, step_per_count, value_at,
                     worst)


BIAS_BAND = 0.01          # share of NB's awake level
NB = "v(xdut.nb)"         # NB as the column benches save it


def one(evaluations, kind):
    found = of_kind(evaluations, kind)
    if len(found) != 1:
        raise MeasureError(f"one {kind} evaluation is expected, not {len(found)}")
    return found[0]


def wake_time(columns, fall, level, band, stop, name="v(vout)"):
    """Time from PD falling until a node stays within band of its awake level (VOUT's reset level unless another
    node is named); zero if it never leaves the band."""
    if stop <= fall:
        raise MeasureError("the awake level must be read after PD falls")
    if abs(value_at(columns, name, stop) - level) > band:
        raise MeasureError(f"{name} is not within {band:.3g} V of its awake level at {stop:.6g} s")
    times, values = columns["time"], columns[name]
    last = fall
    outside = abs(value_at(columns, name, fall) - level) > band
    for index in range(1, len(times)):
        if times[index] <= fall or times[index - 1] >= stop:
            continue
        before, after = abs(values[index - 1] - level) - band, abs(values[index] - level) - band
        outside = outside or after > 0
        if before > 0 >= after:
            last = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
    return last - fall if outside else 0.0


def bias_wake_time(columns, fall, stop, name):
    """Time from PD falling until NB, which sets the tail and the sinks, stays within BIAS_BAND of its level when
    the next evaluation starts. VOUT barely moves on a wake, because the closed reset switch holds it near VCM
    while the amplifier has no bias, so this is the time after which an evaluation can read right."""
    level = value_at(columns, name, stop)
    return wake_time(columns, fall, level, BIAS_BAND * level, stop, name)


def powerdown(columns, vdd, sequence):
    """The powerdown bench's figures from its record and its sequence."""
    lsb = nominal_lsb(vdd)
    evaluations = sequence.evaluations
    zero = held(columns, one(evaluations, "zero"))

    def count_error(evaluation):
        return (zero - held(columns, evaluation)) / lsb - evaluation.expected

    before, entry, wake, full = (one(evaluations, kind) for kind in ("before", "entry", "wake", "full"))
    readback = of_kind(evaluations, "readback")
    if sorted(evaluation.expected for evaluation in readback) != [0, len(before.rows)]:
        raise MeasureError("the pattern is read back from its ones and from its zeros")
    # Within the ones every lost weight lowers the count and within the zeros every gained one raises it, so the
    # two counts give the number of weights that changed.
    weight_errors = sum(abs(decode(held(columns, evaluation), zero, lsb) - evaluation.expected)
                        for evaluation in readback)

    asleep = of_kind(evaluations, "asleep")
    if not asleep or "sleep" not in sequence.windows or sequence.wake is None:
        raise MeasureError("the bench sleeps idle, then with EVAL running, and wakes")
    start, end = sequence.windows["sleep"]
    instants = [start, end] + [evaluation.hold for evaluation in asleep]
    parked = worst([value_at(columns, "v(vout)", time) - value_at(columns, "v(vcm)", time) for time in instants])
    wake_us = wake_time(columns, sequence.wake, value_at(columns, "v(vout)", wake.start), 0.5 * lsb, wake.start) * 1e6
    bias_wake_us = bias_wake_time(columns, sequence.wake, wake.start, NB) * 1e6

    return [
        figure("entry_error_lsb", count_error(entry)),
        figure("wake_error_lsb", (held(columns, before) - held(columns, wake)) / lsb),
        figure("weight_errors", int(weight_errors)),
        figure("parked_mv", parked * 1e3),
        figure("wake_us", wake_us),
        figure("bias_wake_us", bias_wake_us),
        figure("full_error_lsb", count_error(full)),
    ]


def sweep(columns, vdd, evaluations, wake=None):
    """A count sweep's figures, and the wake evaluation's against count 16 when the sweep sleeps once."""
    lsb = nominal_lsb(vdd)
    counted, counts, volts = count_sweep(columns, evaluations)
    settle = [abs(value_at(columns, "v(vout)", evaluation.settle) - value_at(columns, "v(vout)", evaluation.hold))
              for evaluation in counted]
    misses = len(count_misses(counts, volts, lsb))
    lines = []
    if wake is not None:
        woken = one(evaluations, "wake")
        error = (volts[counts.index(16)] - held(columns, woken)) / lsb
        misses += abs(error) > 0.5
        lines = [figure("wake_error_lsb", error),
                 figure("wake_us", wake_time(columns, wake, value_at(columns, "v(vout)", woken.start), 0.5 * lsb,
                                             woken.start) * 1e6),
                 figure("bias_wake_us", bias_wake_time(columns, wake, woken.start, NB) * 1e6)]
    return [
        figure("count_errors", int(misses)),
        figure("lsb_mv", step_per_count(counts, volts) * 1e3),
        figure("inl_lsb", inl(counts, volts)),
        figure("settle_mv", max(settle) * 1e3),
        figure("zero_v", volts[counts.index(0)]),
    ] + lines
