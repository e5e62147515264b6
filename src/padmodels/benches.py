# Bench decks and points

from dataclasses import dataclass
from importlib import resources
from string import Template

from .spice import Deck, Point


def template(name):
    return Template(resources.files("padmodels.decks").joinpath(name).read_text())


def number(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, as fractions, from a Liberty header."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        share = {key: value / 100 for key, value in header.thresholds.items()}
        return cls(share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                   share["output_threshold_pct_rise"], share["output_threshold_pct_fall"],
                   share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"],
                   share["slew_lower_threshold_pct_fall"], share["slew_upper_threshold_pct_fall"], header.slew_derate)

    def ramp(self, transition, edge):
        """Full-swing time of a straight ramp whose lower-to-upper threshold time is transition times derate."""
        lower, upper = (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)
        return transition * self.derate / (upper - lower)


def supplies(pad, corner):
    lines = []
    for port in pad.ports:
        if pad.roles[port] == "supply":
            lines.append(f"V{port} {port} 0 {number(corner.supply(pad.supplies[port]['voltage_name']))}")
    return "\n".join(lines)


def ties(pad, corner, levels):
    """DC sources for the inputs held at a level (0 or 1) during a bench."""
    lines = []
    for port, level in levels.items():
        low, high = pad.swing(port, corner)
        lines.append(f"Vtie_{port} {port} 0 {number(high if level else low)}")
    return "\n".join(lines)


def deck(kit, pad, corner, netlist, bench, title, values, options="", header=None):
    """Deck text of a bench; header, where given, stands for the kit's model header."""
    header = kit.header(corner, options) if header is None else header
    text = template(f"{bench}.sp").substitute(title=title, header=header, netlist=netlist,
                                              supplies=supplies(pad, corner), cell=pad.name,
                                              ports=" ".join(pad.ports), **values)
    return Deck(f"{pad.name}.{corner.name}.{bench}", text, kit.spiceinit(), kit.environment())


# Arc bench

@dataclass(frozen=True)
class Edges:
    """The output edge that follows each input edge."""

    up: str
    down: str


# Largest time step. From 2 ps to 20 ps the delays of sg13g2_IOPadOut4mA at typ moved by under 0.5 ps,
# at 50 ps by up to 1 ps.
STEP = 20e-12


def _timing(thresholds, transition, window):
    rise, fall = thresholds.ramp(transition, "rise"), thresholds.ramp(transition, "fall")
    start = max(rise, 50e-12)
    before_down = start + rise + window
    stop = float(number(before_down + fall + window))
    return rise, fall, start, before_down, stop


def sense_point(name, nodes, input_swing, output_swing, thresholds, transition, load, window):
    """Output levels before, between and after one input rise and fall, with the last crossings of 1% and 99%
    of the output swing after each edge, from which the settle times follow once the sense is known."""
    rise, fall, start, before_down, stop = _timing(thresholds, transition, window)
    out_low, out_high = output_swing
    values = dict(load=number(load), low=number(input_swing[0]), high=number(input_swing[1]), start=number(start),
                  rise=number(rise), fall=number(fall), width=number(window), period=number(2 * stop),
                  step=number(STEP), stop=number(stop), input=nodes[0], output=nodes[1],
                  before_up=number(0.98 * start), before_down=number(before_down), end=number(stop - 0.001 * window),
                  level_low=number(out_low + 0.01 * (out_high - out_low)),
                  level_high=number(out_low + 0.99 * (out_high - out_low)))
    lines = template("sense_point.sp").substitute(values)
    measures = ("level_start", "level_middle", "level_end", "last_first_high", "last_first_low", "last_second_high",
                "last_second_low")
    return Point(name, lines, measures, stop,
                 extra={"start": start, "before_down": before_down, "rise": rise, "fall": fall})


def arc_point(name, nodes, input_swing, output_swing, thresholds, transition, load, edges, window):
    """One transient with an input rise and fall; times in seconds, load in farads."""
    in_low, in_high = input_swing
    out_low, out_high = output_swing
    in_span, out_span = in_high - in_low, out_high - out_low
    rise, fall, start, before_down, stop = _timing(thresholds, transition, window)

    def level(share):
        return number(out_low + share * out_span)

    def crossing(edge):
        return level(thresholds.output_rise if edge == "rise" else thresholds.output_fall)

    def slew_pair(edge):
        if edge == "rise":
            return level(thresholds.lower_rise), level(thresholds.upper_rise)
        return level(thresholds.upper_fall), level(thresholds.lower_fall)

    def settled(edge):
        return level(0.99 if edge == "rise" else 0.01)

    up_from, up_to = slew_pair(edges.up)
    down_from, down_to = slew_pair(edges.down)
    values = dict(
        load=number(load), low=number(in_low), high=number(in_high), start=number(start), rise=number(rise),
        fall=number(fall), width=number(window), period=number(2 * stop), step=number(STEP),
        stop=number(stop), input=nodes[0], output=nodes[1],
        input_up=number(in_low + thresholds.input_rise * in_span),
        input_down=number(in_low + thresholds.input_fall * in_span),
        output_up=crossing(edges.up), output_down=crossing(edges.down), edge_up=edges.up, edge_down=edges.down,
        slew_up_from=up_from, slew_up_to=up_to, slew_down_from=down_from, slew_down_to=down_to,
        settle_up_level=settled(edges.up), settle_down_level=settled(edges.down),
        before_up=number(0.98 * start), before_down=number(before_down), end=number(stop - 0.001 * window))
    lines = template("arc_point.sp").substitute(values)
    measures = ("delay_up", "delay_down", "slew_up", "slew_down", "level_start", "level_middle", "level_end",
                "charge_up", "charge_down", "standing_low", "settle_up", "settle_down")
    return Point(name, lines, measures, stop,
                 extra={"start": start, "before_down": before_down, "rise": rise, "fall": fall})


# Three-state benches

def _one_edge(thresholds, transition, edge, window):
    ramp = thresholds.ramp(transition, edge)
    start = max(ramp, 50e-12)
    stop = float(number(start + ramp + window))
    return ramp, start, stop


def _input_crossing(thresholds, input_swing, edge):
    low, high = input_swing
    share = thresholds.input_rise if edge == "rise" else thresholds.input_fall
    return low + share * (high - low)


def enable_point(name, nodes, input_swing, output_swing, thresholds, transition, load, input_edge, output_edge,
                 window):
    """One enable edge with the pad held at the rail opposite its driven level until the enable crosses its
    input threshold; times in seconds, load in farads."""
    in_low, in_high = input_swing
    out_low, out_high = output_swing
    span = out_high - out_low
    ramp, start, stop = _one_edge(thresholds, transition, input_edge, window)
    crossing = _input_crossing(thresholds, input_swing, input_edge)
    released = start + ramp * (crossing - in_low if input_edge == "rise" else in_high - crossing) / (in_high - in_low)
    if output_edge == "rise":
        level = thresholds.output_rise
        slew_from, slew_to = thresholds.lower_rise, thresholds.upper_rise
    else:
        level = thresholds.output_fall
        slew_from, slew_to = thresholds.upper_fall, thresholds.lower_fall
    first, second = (in_low, in_high) if input_edge == "rise" else (in_high, in_low)
    values = dict(load=number(load), hold=number(out_low if output_edge == "rise" else out_high),
                  low=number(first), high=number(second), start=number(start), ramp=number(ramp),
                  width=number(2 * stop), period=number(4 * stop), release=number(released),
                  opened=number(released + 1e-12), step=number(STEP), stop=number(stop), input=nodes[0],
                  output=nodes[1], input_level=number(crossing), input_edge=input_edge,
                  output_level=number(out_low + level * span), edge=output_edge,
                  slew_from=number(out_low + slew_from * span), slew_to=number(out_low + slew_to * span),
                  before=number(0.98 * start), end=number(stop - 0.001 * window),
                  settle_level=number(out_low + (0.99 if output_edge == "rise" else 0.01) * span))
    lines = template("enable_point.sp").substitute(values)
    return Point(name, lines, ("delay", "slew", "level_start", "level_end", "settle", "hold_current"), stop,
                 extra={"start": start, "rise": ramp, "edge": output_edge})


# Share of the driver current before the disabling edge at which the disable delay ends
DISABLE_SHARE = 0.10


def disable_point(name, nodes, input_swing, output_swing, thresholds, transition, load, input_edge, output_edge,
                  window):
    """One disabling enable edge with the pad held at the output threshold by an ideal source; the delay ends
    when the source's current falls to DISABLE_SHARE of its value before the edge. output_edge names the table:
    rise for 0 to Z, fall for 1 to Z. current_fall is the time that the current takes from the upper to the lower
    slew threshold's share of its value before the edge, which the library gives as the disable transition."""
    in_low, in_high = input_swing
    out_low, out_high = output_swing
    ramp, start, stop = _one_edge(thresholds, transition, input_edge, window)
    level = thresholds.output_rise if output_edge == "rise" else thresholds.output_fall
    first, second = (in_low, in_high) if input_edge == "rise" else (in_high, in_low)
    values = dict(load=number(load), hold=number(out_low + level * (out_high - out_low)), low=number(first),
                  high=number(second), start=number(start), ramp=number(ramp), width=number(2 * stop),
                  period=number(4 * stop), step=number(STEP), stop=number(stop), input=nodes[0],
                  input_level=number(_input_crossing(thresholds, input_swing, input_edge)), input_edge=input_edge,
                  before=number(0.98 * start), end=number(stop - 0.001 * window), share=number(DISABLE_SHARE),
                  upper=number(thresholds.upper_rise if output_edge == "rise" else thresholds.upper_fall),
                  lower=number(thresholds.lower_rise if output_edge == "rise" else thresholds.lower_fall))
    lines = template("disable_point.sp").substitute(values)
    return Point(name, lines, ("delay", "current_fall", "current_before", "current_end", "current_most", "current_least",
                               "current_time", "input_time"), stop,
                 extra={"start": start, "rise": ramp, "edge": output_edge})


# Capacitance benches

def capacitance_point(name, node, swing, transition, load, window):
    """A straight ramp up and down on one pin, each held for the window; times in seconds."""
    low, high = swing
    ramp = max(transition, 1e-12)
    start = max(ramp, 50e-12)
    before_down = start + ramp + window
    stop = float(number(before_down + ramp + window))
    values = dict(load=number(load), low=number(low), high=number(high), start=number(start), rise=number(ramp),
                  fall=number(ramp), width=number(window), period=number(2 * stop), step=number(STEP),
                  stop=number(stop), before_up=number(0.98 * start), before_down=number(before_down),
                  end=number(stop - 0.001 * window))
    lines = template("capacitance_point.sp").substitute(values)
    return Point(name, lines, ("charge_up", "charge_down", "standing_low", "standing_high"), stop,
                 extra={"start": start, "before_down": before_down, "rise": ramp, "fall": ramp})


# Frequency of the small-signal capacitance, as for IBIS C_comp
SMALL_SIGNAL_FREQUENCY = 10e6


def small_signal_point(name, bias, load):
    """The imaginary part of the pin's admittance at one DC level, in siemens."""
    lines = template("small_signal_point.sp").substitute(load=number(load), bias=number(bias),
                                                         frequency=number(SMALL_SIGNAL_FREQUENCY))
    return Point(name, lines, ("admittance_imag",), analysis="ac")
