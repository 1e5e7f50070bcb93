from dataclasses import dataclass


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds in percent of the supply."""
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0
    slew_derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        names = {"input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
                 "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
                 "slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_upper_rise": "slew_upper_threshold_pct_rise",
                 "slew_lower_fall": "slew_lower_threshold_pct_fall", "slew_upper_fall": "slew_upper_threshold_pct_fall",
                 "slew_derate": "slew_derate_from_library"}
        values = {}
        for field, attribute in names.items():
            try:
                values[field] = float(header[attribute])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"the kit header has no usable {attribute}") from None
        return cls(**values)


def ramp_time(slew, thresholds, edge):
    """Full-swing time of a straight ramp whose lower-to-upper threshold time is the Liberty slew."""
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if edge == "rise"
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    return slew * thresholds.slew_derate / ((upper - lower) / 100.0)


def crossing(vdd, percent):
    return vdd * percent / 100.0


def stop_time(tdelay, ramp, load, resistance, parasitic, settle_constants):
    """Stop time of a transient: the ramp, then settle_constants time constants of the assumed drive."""
    return tdelay + ramp + settle_constants * resistance * (load + parasitic)


def settled(final, rail, vdd, percent):
    return abs(final - rail) <= vdd * percent / 100.0


def check_settled(name, final, rail, vdd, percent):
    if not settled(final, rail, vdd, percent):
        raise MeasureError(f"{name}: output at {final:.4f} V at the stop time, more than {percent}% "
                           f"of {vdd} V from the {rail:.2f} V rail")


def internal_energy(supply_charge, vdd, load, output_edge, leakage_w, window):
    """Energy drawn from the supplies less leakage, and less the load's C V^2 where the supplies charge it."""
    energy = supply_charge * vdd - leakage_w * window
    if output_edge == "rise":
        energy -= load * vdd * vdd
    return energy
