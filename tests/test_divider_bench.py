import pytest

from benches import divider_bench
from benches.divider_bench import bench_figures, compose
from model.spice import SimulationError

COUNT_OUTPUT = """
te                  =  1.311701e-07
count_top_n20_1 = 20
count_top_n20_2 = 21
count_error_top = 1
count_error_over = 0
"""


def test_compose_puts_header_cells_and_period_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nvdd vdd 0 {vdd}\n.end\n")
    text = compose(deck, "/h/header.spice", "/n/cells.spice", {"top_period": 5.78e-10})
    assert text.splitlines() == ["title line", ".include /h/header.spice", ".include /n/cells.spice",
                                 ".param top_period=5.780000e-10", "vdd vdd 0 {vdd}", ".end"]


def test_figures_keep_the_bench_names_and_drop_measure_lines():
    figures = bench_figures(COUNT_OUTPUT, ("count_error_top", "count_error_over"), ("count_top_",))
    assert figures == [("count_top_n20_1", 20.0), ("count_top_n20_2", 21.0),
                       ("count_error_top", 1.0), ("count_error_over", 0.0)]


def test_a_missing_figure_fails():
    with pytest.raises(SimulationError, match="count_error_low"):
        bench_figures(COUNT_OUTPUT, ("count_error_top", "count_error_low"))


def test_a_garbled_figure_fails():
    with pytest.raises(SimulationError, match="not a number"):
        bench_figures("count_error_top = x1\n", ("count_error_top",))


def test_a_figure_printed_twice_fails():
    with pytest.raises(SimulationError, match="twice"):
        bench_figures("f_top_ghz = 1.7\nf_top_ghz = 1.8\n", ("f_top_ghz",))


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError, match="not set"):
        divider_bench.main()


def test_the_decks_print_what_the_bench_requires():
    top = divider_bench.TOP_DECK.read_text()
    count = divider_bench.COUNT_DECK.read_text()
    for name in divider_bench.TOP_FIGURES:
        assert f"echo {name} = " in top
    for name in divider_bench.COUNT_FIGURES:
        assert f"echo {name} = " in count
    assert "{top_period}" in count
