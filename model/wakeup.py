"""Sink wake-up: the cascode gate's recharge and the mirror gate's kick and recovery."""

import math

from .settling import ModelError, positive


def filter_time_constant(r_filter, r_diode, c_gate):
    """The mirror gate recovers through the filter resistor and the diode's own resistance."""
    positive(r_filter=r_filter, r_diode=r_diode, c_gate=c_gate)
    return (r_filter + r_diode) * c_gate


def kick(charges, c_gate):
    """Mirror gate step as EN rises: the charge that the devices on the gate push onto it, each
    measured apart with the gate held, over the gate's own capacitance."""
    positive(c_gate=c_gate)
    if not charges:
        raise ModelError("the kick needs the charge of at least one device")
    return sum(charges.values()) / c_gate


def wake_error(time, kick, tau_filter, gm_over_i, cascode_step, cascode_gain, tau_cascode):
    """Sink current error at time after EN rises, as a share of the held-on current.

    kick is the mirror gate's step as EN rises, and gm_over_i turns it into current. The cascode
    gate starts cascode_step below its bias and recovers with tau_cascode; cascode_gain is the
    share of current that one volt on that gate is worth.
    """
    positive(time=time, tau_filter=tau_filter, gm_over_i=gm_over_i, tau_cascode=tau_cascode)
    if cascode_gain < 0:
        raise ModelError("the cascode's current gain cannot be negative")
    mirror = gm_over_i * kick * math.exp(-time / tau_filter)
    cascode = -cascode_gain * cascode_step * math.exp(-time / tau_cascode)
    return mirror + cascode
