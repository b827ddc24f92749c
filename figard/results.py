from dataclasses import dataclass, field

from figard.corners import Corner
from figard.tables import Table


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


@dataclass
class CellResult:
    cell: str  # full kit name, e.g. DFFHQNx1_ASAP7_75t_R
    corner: Corner
    capacitance: dict = field(default_factory=dict)  # pin -> PinCapacitance
    arcs: list = field(default_factory=list)  # TimingArc
