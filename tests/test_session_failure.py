import pytest

from figard.spice.session import failure

SINGULAR = "Warning: singular matrix:  check node xdut.n_m3_s"
MODEL_CARD = [
    "Warning: Model issue on line 12 :",
    "  .model nmos_rvt bsimcmg_va type = 1  ...",
    "unrecognized parameter (version) - ignored",
    "unrecognized parameter (capmod) - ignored",
]


# STEPPING

@pytest.mark.parametrize("note", ["Note: Dynamic gmin stepping completed", "Note: True gmin stepping completed",
                                  "Note: Source stepping completed", "Note: gmin stepping completed"])
def test_singular_matrix_that_stepping_resolves(note):
    assert failure([SINGULAR, "Note: Starting dynamic gmin stepping", note, "Initial Transient Solution"]) is None


def test_dynamic_gmin_stepping_fails_and_true_gmin_stepping_completes():
    lines = [SINGULAR, "", "Note: Starting dynamic gmin stepping",
             "Trying gmin =   1.0000E-03 Note: One successful gmin step", SINGULAR, "",
             "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping", SINGULAR,
             "Note: True gmin stepping completed"]
    assert failure(lines) is None


def test_every_stepping_fails():
    lines = [SINGULAR, "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting source stepping", "Warning: source stepping failed", "run simulation(s) aborted"]
    assert failure(lines) == SINGULAR


def test_singular_matrix_before_a_failed_transient():
    lines = [SINGULAR, "Error: Transient op failed, timestep too small", "Note: Dynamic gmin stepping completed"]
    assert failure(lines) == SINGULAR


def test_singular_matrix_with_nothing_after_it():
    assert failure(["Circuit: figard", SINGULAR]) == SINGULAR


def test_repeated_singular_matrix_before_stepping():
    lines = [SINGULAR, "Warning: singular matrix:  check node xdut.n_m5_s", "Note: Dynamic gmin stepping completed"]
    assert failure(lines) is None


def test_failure_after_stepping_completes():
    lines = [SINGULAR, "Note: Dynamic gmin stepping completed", "doAnalyses: TRAN:  Timestep too small"]
    assert failure(lines) == "doAnalyses: TRAN:  Timestep too small"


# OTHER LINES

def test_model_card_warnings_are_benign():
    assert failure(MODEL_CARD) is None


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small",
    "Error: no such vector v(qn)",
    "run simulation(s) aborted",
    "Error: Transient op failed, timestep too small",
])
def test_failure_lines(line):
    assert failure([*MODEL_CARD, "  " + line + "\n", "Error: later"]) == line


def test_no_output_is_no_failure():
    assert failure([]) is None
