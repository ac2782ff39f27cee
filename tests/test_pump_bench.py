"""The pump bench's own figures (benches/pump.sp), run in ngspice around a stand-in pump of known behaviour."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "pump.sp"

FILTER = """.subckt sacpll_lf cp c1 vctrl vss
r1 cp c1 10k
c1 c1 vss 10p
c2 cp vss 1p
.ends
"""

# up pushes 40 uA into cp and dn pulls 39 uA out, so the mismatch is 200 * 1 / 79 %
PUMP = """.subckt sacpll_cp vdd vss up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias cp
bup vss cp i = 40u * v(up, vss) / v(vdd, vss)
bdn cp vss i = 39u * v(dn, vss) / v(vdd, vss)
rbias ibias vss 10k
btail buf_tail vss v = 0.1 + 0.2 * v(cp, vss)
{idle}
.ends
"""


def run_bench(tmp_path, idle):
    body = DECK.read_text().splitlines()
    body = [line for line in body[1:] if not line.startswith(".include")]
    deck = "\n".join([DECK.read_text().splitlines()[0], ".param vdd=1.8", FILTER, PUMP.format(idle=idle), *body])
    (tmp_path / "run.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


def test_idle_offset_worst_is_up_on_at_code_127(tmp_path):
    # up on: idle 5 mV above cp, 15 mV where trim6 is set; down on: 3 mV below
    figures = run_bench(tmp_path, "bidle idle vss v = v(cp, vss) + v(up, vss) / v(vdd, vss) * (5m + 10m * v(trim6, vss) / v(vdd, vss))"
                                  " - 3m * v(dn, vss) / v(vdd, vss)")
    assert float(figures["idle_offset_mv"]) == pytest.approx(15, abs=0.01)
    assert float(figures["idle_up127_mv"]) == pytest.approx(15, abs=0.01)
    assert float(figures["idle_up16_mv"]) == pytest.approx(5, abs=0.01)
    assert float(figures["idle_dn30_mv"]) == pytest.approx(3, abs=0.01)
    assert float(figures["mismatch_pct"]) == pytest.approx(200 / 79, rel=1e-4)
    # the tail is read with up on at the sweep's first point, cp = 0.5 V
    assert float(figures["buf_tail127_mv"]) == pytest.approx(200, abs=0.01)


def test_idle_offset_worst_is_down_on_at_the_low_end(tmp_path):
    # down on: idle below cp by 4 mV plus 20 mV a volt under 1.2 V, 18 mV at cp = 0.5 V; up on: 2 mV above
    figures = run_bench(tmp_path, "bidle idle vss v = v(cp, vss) + 2m * v(up, vss) / v(vdd, vss)"
                                  " - v(dn, vss) / v(vdd, vss) * (4m + 20m * (1.2 - v(cp, vss)))")
    assert float(figures["idle_offset_mv"]) == pytest.approx(18, abs=0.01)
    assert float(figures["idle_dn16_mv"]) == pytest.approx(18, abs=0.01)
    assert float(figures["idle_up127_mv"]) == pytest.approx(2, abs=0.01)


def test_no_idle_node_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, "ridle cp vss 1meg")
    assert "idle_offset_mv" not in figures
    assert "mismatch_pct" not in figures
