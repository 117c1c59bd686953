import shutil

from sizing.compare import NETLIST, SIZES, check


def problems(rows):
    return [row for row in rows if row[5]]


def test_committed_netlists_match_the_program():
    rows = check()
    assert rows
    assert problems(rows) == []
    roles = {row[2] for row in rows}
    assert {"pair", "tail", "driver", "bias_pk", "rs_unit", "dac_unit", "tg_n", "startup_kick", "divider_bar",
            "feedback_cap"} <= roles


def test_wrong_width_fails(tmp_path):
    folder = tmp_path / "netlist"
    shutil.copytree(NETLIST, folder)
    stage = folder / "fc_stage.spice"
    lines = stage.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("xm1 "))
    width = lines[index].split("w=")[1].split("u")[0]
    lines[index] = lines[index].replace(f"w={width}u", f"w={float(width) + 1:g}u", 1)
    stage.write_text("\n".join(lines) + "\n")
    bad = problems(check(folder, SIZES))
    assert [(row[0], row[1]) for row in bad] == [("fc_stage", "xm1")]


def test_device_without_role_fails(tmp_path):
    folder = tmp_path / "netlist"
    shutil.copytree(NETLIST, folder)
    stage = folder / "out_stage.spice"
    text = stage.read_text().replace(".ends out_stage", "xextra out x vdd vdd sg13_hv_pmos w=1u l=1u\n.ends out_stage")
    stage.write_text(text)
    bad = problems(check(folder, SIZES))
    assert len(bad) == 1 and bad[0][1] == "xextra" and "no role" in bad[0][5]


def test_missing_device_and_multiplier_fail(tmp_path):
    folder = tmp_path / "netlist"
    shutil.copytree(NETLIST, folder)
    divider = folder / "fb_divider.spice"
    lines = [line for line in divider.read_text().splitlines() if not line.startswith("xrg4 ")]
    lines = [line.replace("xmip unity_b unity vdd vdd sg13_hv_pmos", "xmip unity_b unity vdd vdd sg13_hv_pmos m=2")
             for line in lines]
    divider.write_text("\n".join(lines) + "\n")
    bad = {(row[1], row[5].split()[0]) for row in problems(check(folder, SIZES))}
    assert ("xrg4", "missing") in bad
    assert ("xmip", "m=") in bad

