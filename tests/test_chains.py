import pytest

from herecov.sim import chains, pipeline


def test_each_stage_window_starts_in_its_own_wait_quarter():
    period = 10e-9
    start, stop = chains.chain_window(3, period)
    assert start == pytest.approx(chains.CHAIN_CYCLES[0] * period + 3 * period / 4)
    assert stop - start == pytest.approx(len(chains.CHAIN_CYCLES) * period)


def _chain(pck, vdc, again):
    chain = chains.Chain(pipeline.Point("dcdb_xor2", "tt", 100e6, mode="chain"))
    chain.pck, chain.vdc, chain.again = pck, vdc, again
    return chain


def test_the_energy_per_stage_counts_vdc_in_either_sense():
    cycles = len(chains.CHAIN_CYCLES)
    chain = _chain({1: 4e-15 * cycles, 2: 2e-15 * cycles}, {1: -1e-15 * cycles, 2: 1e-15 * cycles}, {})
    assert chain.per_stage == pytest.approx(4e-15, rel=1e-12)


@pytest.mark.parametrize("mine, again", [(1.0, 1.0101), (1.0101, 1.0)])
def test_a_stage_just_past_one_percent_disagrees_in_either_order(mine, again):
    chain = _chain({1: mine * 1e-15}, {1: 0.0}, {("pck", 1): again * 1e-15, ("vdc", 1): 0.0})
    assert chains.chain_disagreements(chain) and "stage 1 pck" in chains.chain_disagreements(chain)[0]


def test_each_cell_names_the_constants_that_make_it_a_buffer():
    assert pipeline.buffer_constants("pfal_maj3") == {"B": 0, "C": 1}
    assert pipeline.buffer_constants("pfal_xor2") == {"B": 0}
    assert pipeline.buffer_constants("pfal_buf") == {}


@pytest.mark.parametrize("constants", [{"B": 0, "C": 0}, {"B": 1, "C": 1}])
def test_majority_constants_that_do_not_pass_a_on_cannot_form_a_chain(constants):
    with pytest.raises(ValueError, match="cannot form a chain"):
        pipeline.buffer_constants("pfal_maj3", constants)


@pytest.mark.parametrize("constants", [{"B": 0}, {"B": 0, "C": 1, "D": 0}, {"B": 0, "C": 2}])
def test_chain_constants_must_hold_every_other_input_at_0_or_1(constants):
    with pytest.raises(ValueError, match="do not hold every input"):
        pipeline.buffer_constants("pfal_maj3", constants)


def test_a_cell_without_chain_constants_is_refused(monkeypatch):
    monkeypatch.delitem(pipeline.CHAIN_CONSTANTS, "pfal_xor2")
    with pytest.raises(ValueError, match="names no chain constants"):
        pipeline.buffer_constants("pfal_xor2")


def _feet_file(path, stages, values, columns=None):
    period = 1 / chains.CHAIN_FREQUENCY
    cycles = len(pipeline.settle(pipeline.chain_sequence())) + 1
    stop = cycles * period + (stages + 1) * period / 4
    columns = columns or [f"v(xstage{stage}.foot)" for stage in range(1, stages + 1)]
    lines = [" ".join(["time", *columns])]
    for step in range(2001):
        time = stop * step / 2000
        lines.append(" ".join(f"{value:.9e}" for value in [time, *values[:len(columns)]]))
    path.write_text("\n".join(lines) + "\n")
    return period


def test_each_stage_foot_is_its_own_mean(tmp_path):
    period = _feet_file(tmp_path / "feet.txt", 2, [0.61, 0.38])
    assert chains.hold_feet(tmp_path / "feet.txt", 2, period) == pytest.approx({1: 0.61, 2: 0.38})


def test_a_missing_foot_column_fails(tmp_path):
    period = _feet_file(tmp_path / "feet.txt", 2, [0.61], columns=["v(xstage1.foot)"])
    with pytest.raises(chains.runs.RunError, match="no column"):
        chains.hold_feet(tmp_path / "feet.txt", 2, period)
