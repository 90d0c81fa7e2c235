"""Column bus settling: slew at the sink current, then one time constant into the band."""

import math

BAND = 1e-3


class ModelError(Exception):
    pass


def positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, got {value}")


def follower_conductance(gm, gmb, cgs, c_fd):
    """Source conductance of the follower while FD floats and follows the source through Cgs."""
    positive(gm=gm, gmb=gmb, cgs=cgs, c_fd=c_fd)
    if cgs >= c_fd:
        raise ModelError(f"Cgs ({cgs:.3e} F) must be a part of C_FD ({c_fd:.3e} F)")
    return gm * (1 - cgs / c_fd) + gmb


def source_resistance(g_follower, gds_sel, g_sel, gds_seg, g_seg):
    """Small-signal resistance of the follower, SEL and SEG in series, seen from the bus.

    Each switch carries gds (v_d - v_s) - g v_s with its gate and body held, g being its gm + gmb,
    so a switch conducts more as the bus falls. With g = 0 this is 1/g_follower + 1/gds_sel + 1/gds_seg.
    """
    positive(g_follower=g_follower, gds_sel=gds_sel, gds_seg=gds_seg)
    if g_sel < 0 or g_seg < 0:
        raise ModelError("a switch's transconductance cannot be negative")
    conductance = ((gds_sel + g_sel) * (gds_seg + g_seg) / gds_seg
                   / (1 + gds_sel / g_follower + (gds_sel + g_sel) / gds_seg))
    return 1 / conductance


def time_constant(r_source, r_wire, c_far, c_wire, c_near, c_hold=0.0, r_hold=0.0):
    """Elmore time constant from the follower at the far end to the sink and CDS at the near end.

    c_far sits at the far end behind r_source, c_wire is spread evenly along r_wire, and c_near
    and the hold capacitor (behind r_hold) sit at the near end.
    """
    positive(r_source=r_source, r_wire=r_wire, c_far=c_far, c_wire=c_wire, c_near=c_near)
    if c_hold < 0 or r_hold < 0:
        raise ModelError("the hold capacitance and its switch resistance cannot be negative")
    c_total = c_far + c_wire + c_near + c_hold
    return r_source * c_total + r_wire * (c_wire / 2 + c_near + c_hold) + r_hold * c_hold


def error_after(error, duration, slew_rate, tau):
    """Bus error (bus minus final) after duration.

    A bus above its final level falls at the sink's slew rate until slew_rate * tau is left and
    then decays with tau. Below it, the follower pulls it up with no slew limit.
    """
    positive(slew_rate=slew_rate, tau=tau)
    if duration < 0:
        raise ModelError("a duration cannot be negative")
    knee = slew_rate * tau
    if error > knee:
        slewing = (error - knee) / slew_rate
        if duration <= slewing:
            return error - slew_rate * duration
        return knee * math.exp(-(duration - slewing) / tau)
    return error * math.exp(-duration / tau)


def time_to_band(error, slew_rate, tau, band=BAND):
    """Time after which the bus error stays inside +-band."""
    positive(slew_rate=slew_rate, tau=tau, band=band)
    if abs(error) <= band:
        return 0.0
    knee = slew_rate * tau
    if error > knee:
        if knee <= band:
            return (error - band) / slew_rate
        return (error - knee) / slew_rate + tau * math.log(knee / band)
    return tau * math.log(abs(error) / band)


def charge_share(v_bus, c_bus, v_hold, c_hold):
    """Bus level just after a hold capacitor at v_hold is switched onto it."""
    positive(c_bus=c_bus, c_hold=c_hold)
    return (c_bus * v_bus + c_hold * v_hold) / (c_bus + c_hold)


def reset_settling(v_start, v_final, current, c_total, tau, sample, band=BAND):
    """Reset level: the clamped bus released onto the follower.

    Returns the time to the band and the error at the sample, both from the clamp's release.
    """
    positive(current=current, c_total=c_total, sample=sample)
    slew_rate = current / c_total
    error = v_start - v_final
    return time_to_band(error, slew_rate, tau, band), error_after(error, sample, slew_rate, tau)


def signal_settling(v_start, v_final, v_hold, share, current, c_bus, c_hold, tau_open, tau_closed,
                    sample, band=BAND):
    """Signal level: the FD step as TX falls, then the hold capacitor joins the bus at share.

    v_start is the bus level as TX falls and v_hold the level that the hold capacitor kept from
    the row before. Returns the time to the band, the error at the sample, both from TX's fall,
    and the bus error just after the hold capacitor joins.
    """
    positive(current=current, c_bus=c_bus, c_hold=c_hold, share=share, sample=sample)
    if sample <= share:
        raise ModelError("the sample must come after the hold capacitor joins the bus")
    open_rate = current / c_bus
    closed_rate = current / (c_bus + c_hold)
    first = v_start - v_final
    before = error_after(first, share, open_rate, tau_open)
    after = charge_share(v_final + before, c_bus, v_hold, c_hold) - v_final
    if abs(after) <= band:
        settle = min(share, time_to_band(first, open_rate, tau_open, band))
    else:
        settle = share + time_to_band(after, closed_rate, tau_closed, band)
    return settle, error_after(after, sample - share, closed_rate, tau_closed), after


def settle_error(pairs):
    """Worst relative error (%) of model against transistor settling times, over (model, transistor) pairs."""
    if not pairs:
        raise ModelError("no settling time to compare")
    errors = []
    for model_time, transistor_time in pairs:
        positive(transistor_time=transistor_time)
        if model_time < 0:
            raise ModelError("a settling time cannot be negative")
        errors.append(100 * abs(model_time - transistor_time) / transistor_time)
    return max(errors)
