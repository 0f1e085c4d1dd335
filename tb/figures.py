"""Loop figures of one locked setting, and the order in which the bench visits channel changes."""

from model import channels, zdomain

CHANNELS = tuple(range(14, 19))
LOCK_BUDGET = 3.0e-6
RELOCK_BUDGET = 1.5e-6

# Cycle limits sit past the sequencer's own timeouts (852 from START, and 492 plus
# the 852 of the retry for RELOCK), so a case sees how the logic ends, not our limit.
START_LIMIT = 1000
RELOCK_LIMIT = 1450
HOLD = 80


def loop_response(params, n, leg, cap, fine, gain, kp, ki):
    """Trimmed loop gain, -3 dB bandwidth (Hz) and peaking (dB) at the codes and GAIN in use.

    Bandwidth and peaking are None when the loop at these gains is unstable.
    """
    gain_per_lsb = channels.loop_gain(params.dco, params.tdc.lsb, leg, cap, fine, n)
    loop = gain_per_lsb * gain / 16
    late = channels.late(params, leg, cap, fine, n)
    try:
        bandwidth, peaking = zdomain.response(*zdomain.gains(kp, ki, loop), late=late)
    except zdomain.ZDomainError:
        bandwidth = peaking = None
    return {"loop_gain": loop, "ideal_gain": 16 / gain_per_lsb, "late": late,
            "bandwidth": bandwidth, "peaking": peaking}


def relock_chain(start, channels_=CHANNELS):
    """Channels to visit from start so that every ordered pair is one step, once each.

    In the complete directed graph every channel has as many ways in as out, so an
    Euler circuit exists; this is Hierholzer's walk over it.
    """
    left = {a: [b for b in channels_ if b != a] for a in channels_}
    stack, walk = [start], []
    while stack:
        here = stack[-1]
        if left[here]:
            stack.append(left[here].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk[1:]
