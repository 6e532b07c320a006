# -----------------------------------------------------------------------------
# equations.py  Charge-transfer equations of the KEDRO pump
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Stage:
    """One cross-coupled stage, as the stage run measures it."""

    capacitance: float        # pump capacitor per branch, F
    alpha: float              # pumped-node parasitic over C, backward charge included
    switch_resistance: float  # transfer path while it conducts, Ohm
    plate_swing: float        # plate swing over VDD
    supply_ratio: float       # supply charge per output charge of one stage
    loss_current: float       # supply current of one clock generator and its stages that moves no charge, A
    reference_vdd: float      # VDD of the stage run, V
    reference_frequency: float  # clock of the stage run, every edge passed, Hz


@dataclass(frozen=True)
class Comparator:
    """Trip points at the tap, against VREF, and the release delay."""

    upper: float    # V
    lower: float    # V
    delay: float    # s


@dataclass(frozen=True)
class Pump:
    stage: Stage
    static_current: float      # supply current with every edge skipped, CLK running, A
    stages: int = 3
    chains: int = 2
    frequency: float = 1e6     # CLK, Hz
    late_edge: int = 4         # first edge of a burst that drives the second chain

    def __post_init__(self):
        if not self.static_current >= 0:
            raise ValueError(f"a static current of {self.static_current:g} A would lower the supply current")


# =============================================================================
# Stage and chain
# =============================================================================

def node_swing(stage, vdd):
    """Pumped-node swing, Min et al. section 1 equation (1) at no load."""
    return stage.plate_swing * vdd / (1 + stage.alpha)


def slow_limit(stage, frequency):
    """Stage output resistance when each transfer settles: 1 / (2 f C (1 + alpha))."""
    return 1 / (2 * frequency * stage.capacitance * (1 + stage.alpha))


def fast_limit(stage):
    """Stage output resistance when the switch sets the charge: each branch conducts half the time."""
    return 2 * stage.switch_resistance


def stage_resistance(stage, frequency):
    return math.hypot(slow_limit(stage, frequency), fast_limit(stage))


def open_circuit(pump, vdd):
    """V_oc = VDD + N VDD / (1 + alpha)."""
    return vdd + pump.stages * node_swing(pump.stage, vdd)


def output_resistance(pump, chains):
    return pump.stages * stage_resistance(pump.stage, pump.frequency) / chains


def unregulated_output(pump, vdd, load, chains):
    """Output into a resistive load: V_oc R / (R + R_out)."""
    return open_circuit(pump, vdd) * load / (load + output_resistance(pump, chains))


def packet(pump, vdd, vout, chains):
    """Charge moved into the output on one clock edge: (V_oc - VOUT) / (2 f R_out)."""
    return max(open_circuit(pump, vdd) - vout, 0.0) / (2 * pump.frequency * output_resistance(pump, chains))


def supply_current(pump, vdd, output_current, edges_per_second):
    """Supply current for an output current, with edges_per_second passed to each chain.

    Each stage draws supply_ratio - 1 of its output charge from its plates and
    stage 1 the rest from VDD. The switching loss was measured with every edge
    passed at the stage run's clock and VDD, so it scales with the edges passed
    and with VDD squared. The static current flows whether edges pass or not,
    and is taken as it was measured, at the corner's VDD and a 1 MHz CLK.
    """
    stage = pump.stage
    charge = output_current * (1 + pump.stages * (stage.supply_ratio - 1))
    scale = (vdd / stage.reference_vdd) ** 2 / (2 * stage.reference_frequency)
    loss = sum(stage.loss_current * edges * scale for edges in edges_per_second)
    return charge + loss + pump.static_current


def efficiency(vdd, vout, load, supply):
    return vout * vout / load / (vdd * supply)


# =============================================================================
# Regulation
# =============================================================================

@dataclass(frozen=True)
class Regulation:
    upper: float          # output at the upper trip, V
    lower: float          # output at the lower trip, V
    half_packet: float    # output step of a first-chain edge at the upper trip, V
    full_packet: float    # output step of an edge with both chains, V
    droop: float          # output fall in a half period, V
    transfers: int        # edges in a burst
    burst_period: float   # s
    ripple: float         # V
    mean: float           # V
    edges_per_second: tuple  # passed edges of each chain


def regulation(pump, comparator, vdd, vref, ratio, load, reservoir):
    """Bursts of edges between the trip points, with the output in steady state.

    A burst starts at the first edge after the output falls to the lower trip,
    and its edges go on until one lifts the output past the upper trip. An
    edge inside the release delay adds its packet in the delay's share of a
    half period. Ripple is the band plus the last packet, that share of the
    next one, and the droop to the first edge of the next burst.
    """
    upper = (vref + comparator.upper) / ratio
    lower = (vref + comparator.lower) / ratio
    half_period = 1 / (2 * pump.frequency)
    current = upper / load
    droop = current * half_period / reservoir
    half = packet(pump, vdd, upper, 1) / reservoir
    full = packet(pump, vdd, upper, pump.chains) / reservoir

    # edges until the output passes the upper trip, from half a droop below the lower one
    level, transfers = lower - droop / 2, 0
    if full <= droop:
        raise ValueError("the pump cannot lift the output past the upper trip at this load")
    while level <= upper:
        transfers += 1
        level += (half if transfers < pump.late_edge else full) - droop
        if transfers > 1000:
            raise ValueError("no burst ends within 1000 edges")
    last = half if transfers < pump.late_edge else full
    following = half if transfers + 1 < pump.late_edge else full
    overshoot = following * min(1.0, comparator.delay / half_period)

    peak = upper + last + overshoot
    trough = lower - droop
    period = transfers * half_period + (peak - lower) * reservoir / current
    late = max(0, transfers - pump.late_edge + 1)
    return Regulation(upper=upper, lower=lower, half_packet=half, full_packet=full, droop=droop,
                      transfers=transfers, burst_period=period, ripple=peak - trough,
                      mean=(peak + trough) / 2, edges_per_second=(transfers / period, late / period))
