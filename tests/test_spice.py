import pytest

from licspine import spice
from licspine.spice import SimError, parse, read_wrdata


def test_values_are_read():
    text = "Circuit: x\nfreq_ghz = 4.5e0\npower_mw =  -1.25\nnoise line\nlicspine_done\n"
    result = parse(text)
    assert result.get("freq_ghz") == pytest.approx(4.5)
    assert result.get("power_mw") == pytest.approx(-1.25)
    with pytest.raises(SimError):
        result.get("missing")


@pytest.mark.parametrize("text", [
    "freq = 1\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nlicspine_done\n",
    "Error: no such vector v(x)\nlicspine_done\n",
    "run simulation(s) aborted\nlicspine_done\n",
])
def test_failed_runs_raise(text):
    with pytest.raises(SimError):
        parse(text)


def test_nonzero_exit_raises():
    with pytest.raises(SimError):
        parse("licspine_done\n", returncode=1)


def test_wrdata_shape(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0 0 1\n1e-12 0.1 1e-12 0.9\n2e-12 0.2 2e-12 0.8\n")
    t, a, b = read_wrdata(path, 2)
    assert list(a) == [0, 0.1, 0.2] and list(b) == [1, 0.9, 0.8]
    with pytest.raises(SimError):
        read_wrdata(path, 3)
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "none.txt", 1)


def test_run_reports_its_own_cpu(tmp_path):
    from licspine.spice import run
    deck = ("cpu check\nr1 a 0 1k\nc1 a 0 1p\nv1 a0 0 pulse(0 1 0 1p 1p 50p 100p)\nr0 a0 a 10\n"
            ".control\ntran 0.1p 20n\necho licspine_done\n.endc\n.end\n")
    result = run(deck, "cpu", tmp_path)
    assert result.cpu > 0
    assert (tmp_path / "cpu.log").read_text().count("licspine_done") >= 1
    with pytest.raises(SimError) as failed:
        run(deck.replace("echo licspine_done", "echo other"), "cut", tmp_path)
    assert failed.value.cpu > 0


def test_children_cpu_minutes_counts_a_finished_child():
    import subprocess
    before = spice.children_cpu_minutes()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    after = spice.children_cpu_minutes()
    assert after > before
    assert after - before < 1.0


def test_node_voltages_are_read(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: * ss\n"
                    "* Recorded at simulation time: 2e-12\n.ic v(vdd) = 0.665\n"
                    ".ic v(xcp.vbp) = 0.3671\n.ic v(XPD.ub) = -1.5e-05\n")
    values = spice.read_node_voltages(path)
    assert values == {"vdd": 0.665, "xcp.vbp": pytest.approx(0.3671), "xpd.ub": pytest.approx(-1.5e-5)}


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(vdd) = nan\n",
                                  ".ic v(vdd) 0.665\n", ".ic v(vdd) = 0.6x5\n", "v(vdd) = 0.665\n"])
def test_node_voltages_garbled(tmp_path, text):
    path = tmp_path / "start.ic"
    path.write_text(text)
    with pytest.raises(spice.SimError):
        spice.read_node_voltages(path)


def test_node_voltages_missing(tmp_path):
    with pytest.raises(spice.SimError):
        spice.read_node_voltages(tmp_path / "none.ic")
