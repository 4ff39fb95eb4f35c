import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import op_extremes  # noqa: E402

CASE = ROOT / "tests" / "cases" / "op_known"

# worst of each figure over both points, with the device and point that sets it
KNOWN = {
    "vce_max": (1.55, "xa.xq1", "drive"),
    "vce_min": (0.95, "xa.xq2", "drive"),
    "vce_min_all": (0.05, "xb.xq3", "zero"),
    "vbc_max": (0.45, "xb.xq3", "zero"),
    "tail_vds_min": (0.28, "xb.xmt", "drive"),
}


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def worst_lines(output):
    return {line.split()[0]: line for line in output.splitlines() if line.startswith("  ")}


def run(folder, capsys):
    code = op_extremes.main([str(folder)])
    return code, capsys.readouterr()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_known_case(folder, capsys):
    code, output = run(folder, capsys)
    assert code == 0
    found = figures(output.out)
    assert set(found) == set(KNOWN)
    lines = worst_lines(output.out)
    for name, (value, device, point) in KNOWN.items():
        assert found[name] == pytest.approx(value, abs=1e-6)
        assert f" at {device} ({point};" in lines[name]


def test_device_order_does_not_matter(folder, capsys):
    listing = folder / op_extremes.LISTING
    lines = listing.read_text().splitlines()
    listing.write_text("\n".join(reversed(lines)) + "\n")
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out) == pytest.approx({name: value for name, (value, _, _) in KNOWN.items()})


def test_extracted_channel_order_does_not_matter(folder, capsys):
    listing = folder / op_extremes.LISTING
    for old, new in [("tail vbn 0 0", "0 vbn tail 0"), ("rd vbn 0 0", "0 vbn rd 0"), ("hs vbnh 0 0", "0 vbnh hs 0"),
                     ("hd vbn 0 0", "0 vbn hd 0")]:
        edit(listing, old, new)
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out) == pytest.approx({name: value for name, (value, _, _) in KNOWN.items()})


def test_point_order_does_not_matter(folder, capsys):
    zero, drive = (folder / op_extremes.POINTS[point] for point in ("zero", "drive"))
    zero_text, drive_text = zero.read_text(), drive.read_text()
    zero.write_text(drive_text)
    drive.write_text(zero_text)
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out) == pytest.approx({name: value for name, (value, _, _) in KNOWN.items()})
    assert "(zero;" in worst_lines(output.out)["vce_max"]


def test_idle_device_only_in_vce_min_all(folder, capsys):
    # xb.xq3 runs at vbe 0.5 V, so its vce of 0.05 V counts only where every device does
    edit(folder / op_extremes.POINTS["zero"], "c3 = 1.0000000000e+00", "c3 = 9.9000000000e-01")
    code, output = run(folder, capsys)
    assert code == 0
    found = figures(output.out)
    assert found["vce_min_all"] == pytest.approx(0.04)
    assert found["vce_min"] == pytest.approx(0.95)


def test_switched_source_left_out(folder, capsys):
    # xc.xmhys sits under the switch xc.xmsw at 30 mV; with a resistor on its drain it is a tail again
    listing = folder / op_extremes.LISTING
    resistor = "  1199 : n.xc.xrh.nr1 vcc 0 hys xc.xrh.dt xc.xrh:res_rppd l=    1.0e-05     w=    1.0e-06\n"
    listing.write_text(listing.read_text() + resistor)
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out)["tail_vds_min"] == pytest.approx(0.03)
    assert " at xc.xmhys (" in worst_lines(output.out)["tail_vds_min"]


def test_source_into_diode_load_kept(folder, capsys):
    edit(folder / op_extremes.POINTS["drive"], "rd = 5.1000000000e-01", "rd = 2.0000000000e-01")
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out)["tail_vds_min"] == pytest.approx(0.2)


def test_hv_sink_counted(folder, capsys):
    edit(folder / op_extremes.POINTS["drive"], "hs = 3.3000000000e-01", "hs = 2.5000000000e-01")
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out)["tail_vds_min"] == pytest.approx(0.25)
    assert " at xe.xmsink (drive;" in worst_lines(output.out)["tail_vds_min"]


def test_hv_sink_in_zero_point_counted(folder, capsys):
    edit(folder / op_extremes.POINTS["zero"], "hs = 4.5000000000e-01", "hs = 2.6000000000e-01")
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out)["tail_vds_min"] == pytest.approx(0.26)
    assert " at xe.xmsink (zero;" in worst_lines(output.out)["tail_vds_min"]


def test_diode_on_vbnh_left_out(folder, capsys):
    # xe.xmref is the mirror's own diode, whose vds is vbnh
    for point in op_extremes.POINTS.values():
        edit(folder / point, "vbnh = 7.0000000000e-01", "vbnh = 1.0000000000e-01")
    code, output = run(folder, capsys)
    assert code == 0
    assert figures(output.out)["tail_vds_min"] == pytest.approx(0.28)


def test_run_folder_from_environment(folder):
    script = ROOT / "benches" / "op_extremes.py"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vbc_max"] == pytest.approx(0.45)


# inputs that must fail

@pytest.mark.parametrize("name", [op_extremes.LISTING, *op_extremes.POINTS.values()])
def test_missing_file_fails(folder, capsys, name):
    (folder / name).unlink()
    code, output = run(folder, capsys)
    assert code != 0
    assert name in output.err
    assert " = " not in output.out


@pytest.mark.parametrize(
    "old, new",
    [
        ("c1 = 2.5000000000e+00", "c1 = 2.5000000000e+0x"),
        ("c1 = 2.5000000000e+00", "c1 = nan"),
        ("c1 = 2.5000000000e+00", "c1 2.5000000000e+00"),
        ("c1 = 2.5000000000e+00\n", ""),
    ],
)
def test_garbled_values_fail(folder, capsys, old, new):
    edit(folder / op_extremes.POINTS["drive"], old, new)
    code, output = run(folder, capsys)
    assert code != 0
    assert "error:" in output.err


def test_empty_values_fail(folder, capsys):
    (folder / op_extremes.POINTS["zero"]).write_text("")
    code, _ = run(folder, capsys)
    assert code != 0


def test_truncated_hbt_line_fails(folder, capsys):
    edit(folder / op_extremes.LISTING, "q.xa.xq2.qnpn13g2 c2 b2 0 xa.xq2.s1", "q.xa.xq2.qnpn13g2 c2 b2")
    code, _ = run(folder, capsys)
    assert code != 0


def test_no_hbt_fails(folder, capsys):
    listing = folder / op_extremes.LISTING
    lines = [line for line in listing.read_text().splitlines() if "qnpn13g2" not in line]
    listing.write_text("\n".join(lines) + "\n")
    code, output = run(folder, capsys)
    assert code != 0
    assert "npn13G2" in output.err


def test_no_tail_fails(folder, capsys):
    listing = folder / op_extremes.LISTING
    listing.write_text(listing.read_text().replace(" vbn ", " vbx "))
    code, output = run(folder, capsys)
    assert code != 0
    assert "vbn" in output.err


def test_no_hv_sink_fails(folder, capsys):
    listing = folder / op_extremes.LISTING
    lines = [line for line in listing.read_text().splitlines() if "xe.xmsink" not in line]
    listing.write_text("\n".join(lines) + "\n")
    code, output = run(folder, capsys)
    assert code != 0
    assert "vbnh" in output.err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert op_extremes.main([]) != 0
