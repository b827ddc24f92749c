from dataclasses import dataclass

PROCESS = "tt"
LOWER_SUPPLIES = (0.60, 0.50)  # volts, stated in the report
SHIFTS_MV = (10, 20, 44)
HELD_OUT_SHIFT_MV = 30
MODES = ("nbti", "pbti", "both")

# CI sample
# The 0.70 V aged corners serve the derate playback (nbti, pbti and both against the fresh corner);
# tt_0p50v_both44 is the corner furthest from the kit. Eq. 3 needs 10 and 20 mV of one mode as well, which CI
# builds for the combinational cells only (reports/budget.md gives the reason).
SAMPLE_CELLS = ("INVx1", "NAND2xp33", "DFFHQNx1")
SAMPLE_CORNERS = ("tt_0p70v_fresh", "tt_0p70v_nbti44", "tt_0p70v_pbti44", "tt_0p70v_both44", "tt_0p50v_both44")
FIT_SAMPLE_CELLS = ("INVx1", "NAND2xp33")
FIT_SAMPLE_CORNERS = ("tt_0p70v_fresh", "tt_0p70v_both10", "tt_0p70v_both20", "tt_0p70v_both44")

# Sample cells that CI leaves to the release at some of the sample corners, to make room for the later cells.
# INVx1 and NAND2xp33 keep the nbti and pbti playback of delay derates, and DFFHQNx1 keeps its constraint playback
# at tt_0p70v_both44.
RELEASE_ONLY = {"DFFHQNx1": ("tt_0p70v_nbti44", "tt_0p70v_pbti44")}

# Later cells join CI at the nominal fresh corner only, which is what the budget allows (reports/budget.md); their
# other corners, derates and Eq. 3 fits run in the release build. DFFLQNx2, whose benches are DFFHQNx1's with the
# clock levels swapped, is built in the release only since its searches take every listed history, and DHLx1 since
# DFFHQNx1's and its own searches took the closed history as well.
SMALL_SAMPLE_CELLS = ("ICGx2",)
SMALL_SAMPLE_CORNERS = ("tt_0p70v_fresh",)

# release run, every cell built so far
RELEASE_CELLS = ("INVx1", "NAND2xp33", "DFFHQNx1", "DFFLQNx2", "DHLx1", "ICGx2")

# cell kinds, as the mapping check places them in its design
CELL_KINDS = {
    "INVx1": "logic",
    "NAND2xp33": "logic",
    "DFFHQNx1": "posedge_flop",
    "DFFLQNx2": "negedge_flop",
    "DHLx1": "latch",
    "ICGx2": "clock_gate",
}


@dataclass(frozen=True)
class Corner:
    vdd: float
    mode: str = "fresh"
    shift_mv: int = 0
    temperature: float = 25.0

    def __post_init__(self):
        if self.mode == "fresh":
            if self.shift_mv != 0:
                raise ValueError("a fresh corner has no threshold shift")
        elif self.mode not in MODES:
            raise ValueError(f"unknown shift mode {self.mode!r}; expected fresh or one of {', '.join(MODES)}")
        elif self.shift_mv <= 0:
            raise ValueError(f"mode {self.mode} needs a positive shift, got {self.shift_mv} mV")
        if not 0 < self.vdd < 2:
            raise ValueError(f"supply {self.vdd} V is out of range")

    @property
    def name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        aging = "fresh" if self.mode == "fresh" else f"{self.mode}{self.shift_mv}"
        return f"{PROCESS}_{volts}v_{aging}"

    @property
    def dvthn(self):
        """NMOS threshold increase in volts (PBTI)."""
        return self.shift_mv * 1e-3 if self.mode in ("pbti", "both") else 0.0

    @property
    def dvthp(self):
        """PMOS threshold magnitude increase in volts (NBTI)."""
        return self.shift_mv * 1e-3 if self.mode in ("nbti", "both") else 0.0

    @property
    def fresh(self):
        return self.mode == "fresh"

    def params(self):
        return {"vdd": self.vdd, "dvthn": self.dvthn, "dvthp": self.dvthp}


def parse(name):
    """Corner from a name such as tt_0p50v_both44."""
    parts = name.split("_")
    if len(parts) != 3 or parts[0] != PROCESS or not parts[1].endswith("v"):
        raise ValueError(f"corner name {name!r} is not of the form {PROCESS}_0p70v_fresh or {PROCESS}_0p50v_both44")
    try:
        vdd = float(parts[1][:-1].replace("p", "."))
    except ValueError:
        raise ValueError(f"corner name {name!r} has no readable supply") from None
    aging = parts[2]
    if aging == "fresh":
        corner = Corner(vdd)
    else:
        mode = aging.rstrip("0123456789")
        digits = aging[len(mode):]
        if not digits:
            raise ValueError(f"corner name {name!r} has no shift in mV")
        corner = Corner(vdd, mode, int(digits))
    if corner.name != name:
        raise ValueError(f"corner name {name!r} is not canonical (expected {corner.name})")
    return corner


def all_corners(nominal_vdd):
    """The 30 corners of release 1: ten aging states at three supplies."""
    corners = []
    for vdd in (nominal_vdd, *LOWER_SUPPLIES):
        corners.append(Corner(vdd))
        for mode in MODES:
            for shift in SHIFTS_MV:
                corners.append(Corner(vdd, mode, shift))
    return corners


def sample_corners():
    return [parse(name) for name in SAMPLE_CORNERS]


def cell_kind(short_name):
    try:
        return CELL_KINDS[short_name]
    except KeyError:
        raise ValueError(f"cell {short_name!r} has no kind in CELL_KINDS; known cells: "
                         f"{', '.join(CELL_KINDS)}") from None


def sample_cells(corner_name):
    """The sample cells CI builds at a corner; all of them at a corner outside the sample."""
    return tuple(name for name in SAMPLE_CELLS if corner_name not in RELEASE_ONLY.get(name, ()))


def cells_by_corner(corner_names, cell_names=None):
    """The cells built at each corner: the given cells at every one, else the sample cells that CI builds there."""
    return {name: tuple(cell_names) if cell_names else sample_cells(name) for name in corner_names}


def corner_groups(held):
    """The corners of a {corner: cells} mapping gathered by their cells, in first-seen order, as (cells, corners)."""
    groups = {}
    for name, cell_names in held.items():
        groups.setdefault(tuple(cell_names), []).append(name)
    return [(cell_names, tuple(names)) for cell_names, names in groups.items()]


def full_sample_corners():
    """The sample corners at which CI builds every sample cell."""
    return tuple(name for name in SAMPLE_CORNERS if sample_cells(name) == SAMPLE_CELLS)


def modes_sample():
    """The cells and corners of the sample that CI builds only in part. signoff judges every cell of a
    configuration at each of its corners, so they need one cell set to share a configuration."""
    partial = [group for group in corner_groups(cells_by_corner(SAMPLE_CORNERS)) if group[0] != SAMPLE_CELLS]
    if len(partial) != 1:
        raise ValueError(f"RELEASE_ONLY leaves {len(partial)} cell sets at the sample corners; the modes "
                         f"configuration holds exactly one")
    return partial[0]


def ci_cells():
    """Cells CI builds at each of its corners, the sample corners first."""
    held = cells_by_corner(SAMPLE_CORNERS)
    for name in FIT_SAMPLE_CORNERS:
        held.setdefault(name, FIT_SAMPLE_CELLS)
    for name in SMALL_SAMPLE_CORNERS:
        held[name] = (*held.get(name, ()), *SMALL_SAMPLE_CELLS)
    return held
