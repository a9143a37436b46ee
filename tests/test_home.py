"""Nothing in HOME changes a result (issue 13, item 4).

A smoke set of the tools, each run the way chimed runs it, with HOME set three ways: the HOME of
this run, an empty folder, and a *poisoned* folder whose rc files would change or break a run
(a ~/.spiceinit and ~/spice.rc that print a marker and set the temperature to 150 °C, a
~/.xschem/xschemrc that empties the symbol path, a ~/.magicrc that errors, ~/.klayout junk with
an autorun macro, a Python user site with a usercustomize).  The results must be identical:

* ngspice through chimed.ngspice.run (the deck's own folder has a local .spiceinit);
* xschem netlisting through chimed.views.symbol.netlist_instance (--rcfile, a HOME of its own);
* Magic through chimed.signoff.magic.run_script (-rcfile) — a DRC count of two met1 bars;
* KLayout's sky130A DRC deck through chimed.signoff.drc.run (-b: no config, no autorun macros);
* rtl/Makefile's ngspice runs: the Verilator build through vlnggen and the d_cosim smoke bench.

The poison is shown to matter: the same tools run plainly (ngspice -b in a folder with no local
.spiceinit, xschem without --rcfile, Magic without -rcfile) read the poisoned HOME and give a
different result.  Each check runs in a child process (``python -c``) whose environment differs
from this one only in HOME and its build folder.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from chimed import cores
from chimed.paths import ROOT

MARK = "POISONED_HOME"
HANG_GUARD = 1800.0          # seconds: a hang guard only (a normal run ends in seconds)

DECK = """\
* HOME check: a resistor with a temperature coefficient and a diode
V1 a 0 1
R1 a 0 1k tc1=0.01
D1 a b dmod
R2 b 0 1k
.model dmod d(is=1e-14)
.control
op
let vb = v(b)
let i1 = -i(v1)
echo "MEAS vb = $&vb"
echo "MEAS i1 = $&i1"
.endc
.end
"""

MAGIC_TCL = """\
if {[catch {
  load homecheck -silent
  box 0um 0um 0.10um 2um
  paint metal1
  box 0.5um 0um 0.9um 2um
  paint metal1
  box -1um -1um 2um 3um
  drc style drc(full)
  drc check
  drc catchup
  puts "MAGIC_RESULT tech=[tech name] drc=[drc list count total] why=[lindex [drc listall why] 0]"
  puts CHIMED_DONE
} err]} { puts "CHIMED_ERROR: $err" }
quit -noprompt
"""


def _poison(home: Path) -> Path:
    """A HOME whose rc files change or break a run that reads them."""
    spiceinit = f"echo {MARK}_SPICEINIT\noption temp=150\nset num_threads=8\n"
    (home / ".spiceinit").write_text(spiceinit)
    (home / "spice.rc").write_text(spiceinit)
    x = home / ".xschem"
    (x / "xschem_library").mkdir(parents=True)
    (x / "xschemrc").write_text(f"puts stderr {MARK}_XSCHEMRC\nset XSCHEM_LIBRARY_PATH {{}}\n"
                                "set top_is_subckt 1\n")
    (x / "xschem_library" / "ipin.sym").write_text("junk\n")
    (home / ".magicrc").write_text(f"puts {MARK}_MAGICRC\nerror {MARK}_MAGICRC\n")
    k = home / ".klayout"
    for d in ("macros", "tech", "ruby", "python", "salt"):
        (k / d).mkdir(parents=True)
    (k / "klayoutrc").write_text("<junk>\n")
    (k / "macros" / "poison.rb").write_text(f'# $autorun\n$stderr.puts "{MARK}_KLAYOUT"\n'
                                            "exit(3)\n")
    (k / "tech" / "junk.lyt").write_text("<technology><name>sky130A</name><junk/>\n")
    (k / "ruby" / "logger.rb").write_text(f'$stderr.puts "{MARK}_KLAYOUT_RUBY"\n')
    (k / "python" / "logging.py").write_text("raise SystemExit(3)\n")
    for v in range(8, 15):
        site = home / ".local" / "lib" / f"python3.{v}" / "site-packages"
        site.mkdir(parents=True)
        (site / "usercustomize.py").write_text(
            f"import sys\nsys.stderr.write('{MARK}_USERSITE\\n')\n")
    return home


@pytest.fixture(scope="module")
def homes(tmp_path_factory):
    base = tmp_path_factory.mktemp("homes")
    empty = base / "empty"
    empty.mkdir()
    poisoned = base / "poisoned"
    poisoned.mkdir()
    _poison(poisoned)
    return {"normal": os.environ.get("HOME", str(empty)), "empty": str(empty),
            "poisoned": str(poisoned)}


def _env(home: str, build: Path | None = None) -> dict[str, str]:
    env = {**os.environ, "HOME": home}
    if build is not None:
        env["CHIMED_BUILD"] = str(build)
    return env


def _child(code: str, home: str, build: Path, *args) -> dict:
    """Run `code` in a child Python with HOME=home and CHIMED_BUILD=build; the child prints one
    JSON line (its last), which is returned."""
    build.mkdir(parents=True, exist_ok=True)
    try:
        r = subprocess.run([sys.executable, "-c", textwrap.dedent(code), *map(str, args)],
                           cwd=build, env=_env(home, build), capture_output=True, text=True,
                           timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        pytest.fail(f"hung: the child with HOME={home} was killed by the hang guard "
                    f"({HANG_GUARD:.0f} s); its files are in {build}")
    assert r.returncode == 0, f"HOME={home}: child failed\n{r.stdout[-2000:]}\n{r.stderr[-3000:]}"
    return json.loads(r.stdout.strip().splitlines()[-1])


def _each_home(homes, tmp_path, code: str, *args) -> dict[str, dict]:
    return {k: _child(code, h, tmp_path / k, *args) for k, h in homes.items()}


def _same(results: dict[str, dict], what: str) -> dict:
    ref = results["normal"]
    for k, v in results.items():
        assert v == ref, f"{what}: HOME={k} gave {v}, the run's own HOME gave {ref}"
    return ref


def _meas(text: str) -> dict[str, float]:
    return {k: float(v) for k, v in re.findall(r"^MEAS\s+(\S+)\s*=\s*(\S+)", text, re.M)}


def _plain_ngspice(folder: Path, home: str) -> tuple[dict[str, float], str]:
    """ngspice -b on DECK in a folder with no local .spiceinit (as a tool run without chimed)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(DECK)
    assert not (folder / ".spiceinit").exists() and not (folder / "spice.rc").exists()
    r = cores.run(["ngspice", "-b", "deck.cir"], folder, what="plain ngspice", env=_env(home),
                  hang_after=HANG_GUARD)
    text = r.stdout + r.stderr
    assert r.returncode == 0, text[-2000:]
    return _meas(text), text


# --------------------------------------------------------------------------------------------
# the poison matters: tools run plainly read it
# --------------------------------------------------------------------------------------------
def test_poisoned_home_changes_plain_tool_runs(homes, tmp_path):
    clean, text = _plain_ngspice(tmp_path / "ng_empty", homes["empty"])
    assert set(clean) == {"vb", "i1"} and MARK not in text
    bad, text = _plain_ngspice(tmp_path / "ng_poisoned", homes["poisoned"])
    assert f"{MARK}_SPICEINIT" in text, "ngspice did not read the poisoned ~/.spiceinit"
    assert bad["vb"] != clean["vb"] and bad["i1"] != clean["i1"], (bad, clean)

    # xschem without --rcfile reads ~/.xschem/xschemrc: no symbol path, so no netlist
    from chimed.views import symbol
    wd = tmp_path / "xschem_plain"
    wd.mkdir()
    sym = symbol.symbol_path("earpiece")
    (wd / "tb.sch").write_text(symbol.testbench_sch(sym, symbol.parse_pins(sym.read_text()),
                                                    symbol.directions()))
    r = cores.run([symbol.XSCHEM, "-n", "-s", "-q", "-x", "-l", "x.log", "--netlist_path",
                   str(wd), "--netlist_filename", "tb.spice", "tb.sch"], wd,
                  what="plain xschem", env=_env(homes["poisoned"]), hang_after=HANG_GUARD)
    log = (wd / "x.log").read_text(errors="replace")
    assert f"Sourcing {homes['poisoned']}/.xschem/xschemrc" in log, log[-1500:]
    assert r.returncode != 0 and "Symbol not found" in log, (r.returncode, log[-1500:])

    # Magic without -rcfile sources ~/.magicrc
    (wd / "m.tcl").write_text(MAGIC_TCL)
    r = cores.run(["magic", "-dnull", "-noconsole", "m.tcl"], wd, what="plain magic",
                  env=_env(homes["poisoned"]), hang_after=HANG_GUARD)
    assert f"{MARK}_MAGICRC" in r.stdout + r.stderr


# --------------------------------------------------------------------------------------------
# chimed's runs do not read it
# --------------------------------------------------------------------------------------------
NGSPICE_CHILD = """
import json, sys
from chimed import ngspice
r = ngspice.run(sys.argv[1], "home_check", subdir="home", expect=("vb", "i1"))
print(json.dumps({"meas": r.meas, "poisoned_log": sys.argv[2] in r.log.read_text()}))
"""


def test_ngspice_runner_ignores_home(homes, tmp_path):
    res = _each_home(homes, tmp_path, NGSPICE_CHILD, DECK, MARK)
    ref = _same(res, "chimed.ngspice.run")
    assert ref["poisoned_log"] is False
    clean, _ = _plain_ngspice(tmp_path / "ng_reference", homes["empty"])
    assert ref["meas"] == clean, "chimed.ngspice.run differs from a plain run with HOME empty"


XSCHEM_CHILD = """
import json, sys
from pathlib import Path
from chimed.views import symbol
wd = Path(sys.argv[1]); wd.mkdir(parents=True, exist_ok=True)
nets, text = symbol.netlist_instance(symbol.symbol_path("earpiece"), wd)
log = (wd / "xschem.log").read_text(errors="replace")
print(json.dumps({"nets": nets, "netlist": text.replace(str(wd), "<wd>"),
                  "sourced": [l for l in log.splitlines() if l.startswith("Sourcing")]}))
"""


def test_xschem_netlist_ignores_home(homes, tmp_path):
    res = {k: _child(XSCHEM_CHILD, h, tmp_path / k, tmp_path / k / "xschem")
           for k, h in homes.items()}
    ref = _same(res, "xschem netlist of the core symbol")
    # the rc files read: xschem's own, then the kit's (named by --rcfile), none under HOME
    assert len(ref["sourced"]) == 2 and "libs.tech/xschem/xschemrc" in ref["sourced"][1], ref
    assert ref["nets"]
    assert not re.search(r"^\.subckt", ref["netlist"], re.M)     # the top is not a subcircuit
    # nothing was written into the HOME given to the process
    assert not (Path(homes["empty"]) / ".xschem").exists()


MAGIC_CHILD = """
import json, re, sys
from pathlib import Path
from chimed.signoff import magic
m = magic.run_script(sys.argv[1], Path(sys.argv[2]), name="homecheck")
text = m.log.read_text(errors="replace")
print(json.dumps({"result": re.search(r"MAGIC_RESULT.*", m.stdout).group(0),
                  "poisoned_log": sys.argv[3] in text}))
"""


def test_magic_ignores_home(homes, tmp_path):
    res = {k: _child(MAGIC_CHILD, h, tmp_path / k, MAGIC_TCL, tmp_path / k / "magic", MARK)
           for k, h in homes.items()}
    ref = _same(res, "Magic DRC count")
    assert ref["poisoned_log"] is False
    assert "tech=sky130A drc=1" in ref["result"] and "met1.1" in ref["result"], ref


KLAYOUT_CHILD = """
import json, sys
from pathlib import Path
import klayout.db as db
from chimed.signoff import drc
wd = Path(sys.argv[1]); wd.mkdir(parents=True, exist_ok=True)
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("HOMECHECK")
m1 = ly.layer(68, 20)
top.shapes(m1).insert(db.Box(0, 0, 100, 2000))        # 0.10 um wide: under met1's 0.14 um
top.shapes(m1).insert(db.Box(1000, 0, 1500, 2000))
ly.write(str(wd / "homecheck.gds"))
r = drc.run(wd / "homecheck.gds", "HOMECHECK", outdir=wd / "drc")
print(json.dumps({"total": r.total, "by_rule": r.by_rule,
                  "poisoned_log": "POISONED_HOME" in r.log.read_text()}))
"""


def test_klayout_drc_ignores_home(homes, tmp_path):
    res = {k: _child(KLAYOUT_CHILD, h, tmp_path / k, tmp_path / k / "klayout")
           for k, h in homes.items()}
    ref = _same(res, "KLayout DRC")
    assert ref == {"total": 1, "by_rule": {"m1.1": 1}, "poisoned_log": False}, ref


# --------------------------------------------------------------------------------------------
# rtl/Makefile's ngspice runs (Verilator build through vlnggen, d_cosim smoke bench)
# --------------------------------------------------------------------------------------------
def _make_cosim_check(b: Path, home: str) -> str:
    r = cores.run(["make", "-C", str(ROOT / "rtl"), f"B={b}", "cosim-check"], ROOT,
                  what="make -C rtl cosim-check", env=_env(home), hang_after=HANG_GUARD)
    assert r.returncode == 0, (r.stdout + r.stderr)[-4000:]
    return (b / "cosim" / "cosim_smoke.log").read_text(errors="replace")


def test_rtl_ngspice_runs_ignore_home(homes, tmp_path):
    b = tmp_path / "rtl"
    # build and smoke bench with the poisoned HOME, then the smoke bench again with HOME empty
    poisoned = _make_cosim_check(b, homes["poisoned"])
    vlnggen = (b / "cosim" / "vlnggen.log").read_text(errors="replace")
    assert MARK not in vlnggen and MARK not in poisoned
    assert "set num_threads=1" in (b / "cosim" / ".spiceinit").read_text()
    empty = _make_cosim_check(b, homes["empty"])
    assert MARK not in empty

    def result(log):
        return [l for l in log.splitlines() if re.match(r"(t_on1=|COSIM_CHECK|CHECK_FAIL)", l)]

    assert "COSIM_CHECK PASS" in result(empty)
    assert result(poisoned) == result(empty)
