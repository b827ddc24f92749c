from dataclasses import dataclass, field

from figard.corners import Corner


@dataclass
class PinCapacitance:
    rise: float  # fF
    fall: float
    rise_range: tuple = ()
    fall_range: tuple = ()


@dataclass
class TimingArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, cell_fall, fall_transition -> Table (ps)
    power: dict = field(default_factory=dict)  # rise_power, fall_power -> Table (fJ), by output edge


@dataclass
class ConstraintTables:
    pin: str
    related_pin: str
    timing_type: str
    tables: dict = field(default_factory=dict)  # rise_constraint, fall_constraint -> Table (ps)


@dataclass
class Leakage:
    when: str  # Liberty condition over the pins
    value: float  # pW


@dataclass
class CellResult:
    cell: str  # full kit name, e.g. DFFHQNx1_ASAP7_75t_R
    corner: Corner
    capacitance: dict = field(default_factory=dict)  # pin -> PinCapacitance
    arcs: list = field(default_factory=list)  # TimingArc
    constraints: list = field(default_factory=list)  # ConstraintTables
    leakage: list = field(default_factory=list)  # Leakage, one per state
    search_runs: dict = field(default_factory=dict)  # (timing type, prediction source) -> trials a point
