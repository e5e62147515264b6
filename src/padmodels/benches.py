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


def deck(kit, pad, corner, netlist, bench, title, values, options=""):
    text = template(f"{bench}.sp").substitute(title=title, header=kit.header(corner, options), netlist=netlist,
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
