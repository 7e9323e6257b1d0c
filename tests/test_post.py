import numpy as np
import pytest

from kulta import echo, post


def write_raw(path, time, outp, outn, names=("v(outp)", "v(outn)")):
    header = (
        "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
        f"No. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\t{names[0]}\tvoltage\n\t2\t{names[1]}\tvoltage\nBinary:\n"
    )
    data = np.column_stack([time, outp, outn]).astype("<f8")
    path.write_bytes(header.encode() + data.tobytes())


def echo_output(delay, width=3e-9):
    """OUTP and OUTN of one echo that rises delay after its start."""
    time = np.arange(0, 24e-9, 5e-12)
    start = post.ECHO_START
    value = np.where((time > start + delay) & (time < start + delay + width), 0.4, -0.4)
    return time, value / 2, -value / 2


def write_walk(folder, delays_by_band):
    for (_, peaks), delays in zip(echo.WALK_BANDS, delays_by_band):
        for peak, value in zip(peaks, delays):
            write_raw(folder / f"walk_{peak}u.raw", *echo_output(value))


def test_walk_is_half_the_delay_spread(tmp_path, capsys):
    low = [8.00e-9] * 8
    low[0] = 8.05e-9
    write_walk(tmp_path, [low, [8.0e-9, 7.99e-9, 8.0e-9], [8.0e-9, 8.0e-9, 7.97e-9]])
    post.walk(tmp_path)
    printed = capsys.readouterr().out
    # spread 8.05 - 7.97 ns, half of it 40 ps
    assert "walk_ps = 40" in printed


def test_walk_takes_the_worst_in_either_order(tmp_path, capsys):
    low = [8.00e-9] * 8
    low[-1] = 8.05e-9
    write_walk(tmp_path, [low, [8.0e-9] * 3, [7.97e-9, 8.0e-9, 8.0e-9]])
    post.walk(tmp_path)
    assert "walk_ps = 40" in capsys.readouterr().out


def test_walk_fails_when_an_echo_gives_no_edge(tmp_path):
    write_walk(tmp_path, [[8e-9] * 8, [8e-9] * 3, [8e-9] * 3])
    time, _, _ = echo_output(8e-9)
    write_raw(tmp_path / "walk_70u.raw", time, -np.ones_like(time) * 0.2, np.ones_like(time) * 0.2)
    with pytest.raises(ValueError):
        post.walk(tmp_path)


def test_walk_fails_when_an_echo_is_missing(tmp_path):
    write_walk(tmp_path, [[8e-9] * 8, [8e-9] * 3, [8e-9] * 3])
    (tmp_path / "walk_600u.raw").unlink()
    with pytest.raises(FileNotFoundError):
        post.walk(tmp_path)


def test_walk_gain1_reads_only_the_gain_1_band(tmp_path, capsys):
    low = [8.0e-9] * 8
    low[3] = 8.02e-9
    write_walk(tmp_path, [low, [], []])
    post.walk_gain1(tmp_path)
    assert "walk_ps = 10" in capsys.readouterr().out


def test_pulse_counts_each_correct_code(tmp_path, capsys):
    time = np.arange(0, 40e-9, 5e-12)
    good = np.where((time > 13e-9) & (time < 17e-9), 0.25, -0.25)
    for code in ("00", "01", "10"):
        write_raw(tmp_path / f"pulse_{code}.raw", time, good, -good)
    write_raw(tmp_path / "pulse_11.raw", time, -good, good)
    post.pulse(tmp_path)
    printed = capsys.readouterr().out
    assert "pulses_ok = 3" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["code00_delay_ns"]) == pytest.approx(12, abs=0.01)
    assert float(figures["code00_width_ns"]) == pytest.approx(4, abs=0.01)
    assert float(figures["code00_swing_v"]) == pytest.approx(1.0, rel=1e-3)
    assert "code 11: no width" in printed


def write_vectors(path, time, vectors):
    write_named(path, time, {f"v({name})": values for name, values in vectors.items()})


def test_quad_offset_spreads_two_delays_and_takes_the_largest_vce(tmp_path, capsys):
    write_raw(tmp_path / "top_00.raw", *echo_output(8.00e-9))
    time, outp, outn = echo_output(8.06e-9)
    collector = np.full(time.shape, 2.0)
    collector[100] = 2.3
    write_vectors(tmp_path / "large_10.raw", time, {"outp": outp, "outn": outn, "c1": collector, "e1": np.full(time.shape, 0.9), "c2": np.full(time.shape, 1.5)})
    (tmp_path / "quad_offset_listing.txt").write_text(
        "    12 : q.xk.xtia.xq1.qnpn13g2 c1 b1 e1 s1 t1 model\n    13 : q.xk.xtia.xq2.qnpn13g2 c2 b2 0 s2 t2 model\n"
    )
    post.quad_offset(tmp_path)
    printed = capsys.readouterr().out
    assert "walk_ps = 30" in printed
    assert "vce_max_v = 1.5" in printed


def test_quad_offset_fails_without_its_listing(tmp_path):
    write_raw(tmp_path / "top_00.raw", *echo_output(8.00e-9))
    write_raw(tmp_path / "large_10.raw", *echo_output(8.06e-9))
    with pytest.raises(FileNotFoundError):
        post.quad_offset(tmp_path)


def test_forward_vbc_takes_the_worst_device_of_the_named_cells():
    vectors = {"c1": np.array([2.0, 1.0]), "b1": np.array([1.2, 1.3]), "c2": np.array([1.0, 1.0]), "b2": np.array([2.0, 2.0])}
    devices = {"q.xk.xpost.xq1": ("c1", "b1", "e1"), "q.xk.xtia.xq2": ("c2", "b2", "e2")}
    # the TIA device is forward-biased by 1 V but is not a post or disc device
    assert post.forward_vbc(vectors, devices, (".xpost.", ".xdisc.")) == pytest.approx(0.3)
    devices["q.xk.xdisc.xq3"] = ("b1", "c1", "e3")
    assert post.forward_vbc(vectors, devices, (".xpost.", ".xdisc.")) == pytest.approx(0.8)


def test_forward_vbc_refuses_a_listing_without_those_cells():
    with pytest.raises(ValueError):
        post.forward_vbc({"c": np.zeros(2), "b": np.zeros(2)}, {"q.xk.xtia.xq1": ("c", "b", "e")}, (".xpost.",))


def test_mc_prints_delay_and_the_bias_at_idle(tmp_path, capsys):
    time, outp, outn = echo_output(8.5e-9)
    vi = np.full(time.shape, 1.30)
    di = np.full(time.shape, 1.25)
    vi[200:] = 1.0
    xp = np.full(time.shape, 1.46)
    xn = np.full(time.shape, 1.40)
    xp[200:] = 2.0
    clamp = np.full(time.shape, 2.07)
    limit = np.full(time.shape, 1.61)
    write_vectors(tmp_path / "mc.raw", time, {"outp": outp, "outn": outn, "xk.xdisc.vi": vi, "xk.xdisc.di": di,
                                              "xk.xp": xp, "xk.xn": xn, "xk.xtia.clampbase": clamp,
                                              "xk.xtia.limitgate": limit})
    post.mc(tmp_path)
    printed = capsys.readouterr().out
    assert "delay_ps = 8502.5" in printed
    assert "null_v = 0.05" in printed
    assert "x_cm_v = 1.43" in printed
    assert "clamp_base_v = 2.07" in printed
    assert "limit_gate_v = 1.61" in printed


def test_mc_fails_without_the_null_nodes(tmp_path):
    write_raw(tmp_path / "mc.raw", *echo_output(8.5e-9))
    with pytest.raises(KeyError):
        post.mc(tmp_path)


def test_pulse_peak_is_taken_above_the_baseline():
    time = np.arange(0, 25e-9, 10e-12)
    offset = -0.3e-3
    pulse = np.where(time > post.ECHO_START, 0.09 * np.sin(np.pi * (time - post.ECHO_START) / 10e-9) ** 2, 0.0)
    pulse = np.where(time > post.ECHO_START + 10e-9, 0.0, pulse)
    vectors = {"time": time, "v(xk.tp)": (pulse + offset) / 2, "v(xk.tn)": -(pulse + offset) / 2}
    peak, baseline = post.pulse_peak(vectors)
    assert baseline == pytest.approx(offset)
    assert peak == pytest.approx(0.09, rel=1e-4)


def test_linearity_ignores_a_common_offset(tmp_path, capsys):
    time = np.arange(0, 25e-9, 10e-12)
    shape = np.where((time > post.ECHO_START) & (time < post.ECHO_START + 10e-9),
                     np.sin(np.pi * (time - post.ECHO_START) / 10e-9) ** 2, 0.0)
    for name, height in (("small", 0.09), ("large", 0.9 * 1.002)):
        out = height * shape - 0.3e-3
        write_raw(tmp_path / f"{name}.raw", time, out / 2, -out / 2, ("v(xk.tp)", "v(xk.tn)"))
    post.linearity(tmp_path)
    printed = capsys.readouterr().out
    value = float(printed.split("gain_error_pct = ")[1].split()[0])
    assert value == pytest.approx(0.2, abs=1e-3)



def write_named(path, time, vectors):
    names = list(vectors)
    header = (
        f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names) + 1}\n"
        f"No. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n"
        + "".join(f"\t{index + 1}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    data = np.column_stack([time] + [vectors[name] for name in names]).astype("<f8")
    path.write_bytes(header.encode() + data.tobytes())


def write_headroom(folder, post_bc, disc_bc):
    """A channel of 64 quad devices, one post and one disc HBT; post_bc and
    disc_bc give each echo's peak base-collector voltage of those two."""
    lines = []
    for index in range(64):
        side = "inp" if index < 32 else "inn"
        lines.append(f"    {index} : q.xk.xquad.x{index}.qnpn13g2 xk.xp xk.vcp {side} 0 t model")
    lines.append("    64 : q.xk.xpost.xq2p01.qnpn13g2 xk.pon xk.xpost.ap xk.xpost.tail2 0 t model")
    lines.append("    65 : q.xk.xdisc.xq3p01.qnpn13g2 xk.xdisc.d1p xk.pop xk.xdisc.em3 0 t model")
    (folder / "headroom_listing.txt").write_text("\n".join(lines) + "\n")
    idle = {"xk.xp": 1.6, "xk.vcp": 1.0, "inp": 0.2, "inn": 0.2, "xk.pon": 1.9, "xk.xpost.ap": 1.7,
            "xk.xpost.tail2": 0.9, "xk.xdisc.d1p": 2.1, "xk.pop": 1.9, "xk.xdisc.em3": 1.1}
    for code, share in (("00", 1.0), ("01", 1.002), ("10", 0.997), ("11", 1.0)):
        vectors = {f"v({node})": np.array([value]) for node, value in idle.items()}
        for index in range(64):
            vectors[f"i(@q.xk.xquad.x{index}.qnpn13g2[ie])"] = np.array([-20e-6 * share])
        write_named(folder / f"op_{code}.raw", np.zeros(1), vectors)
    time = np.arange(0, 60e-9, 0.1e-9)
    for name in ("echo_00", "step_00_10", "step_10_00"):
        write_named(folder / f"{name}.raw", time, {f"v({node})": np.full(time.shape, value) for node, value in idle.items()})
    for name, (post_peak, disc_peak) in zip(("echo_10", "echo36_00"), zip(post_bc, disc_bc)):
        vectors = {f"v({node})": np.full(time.shape, value) for node, value in idle.items()}
        vectors["v(xk.xpost.ap)"][300] = 1.9 + post_peak
        vectors["v(xk.pop)"][310] = 2.1 + disc_peak
        write_named(folder / f"{name}.raw", time, vectors)


def figures(printed):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("post_bc, disc_bc, worst", [((0.35, 0.10), (0.05, 0.20), 0.35), ((0.10, 0.35), (0.05, 0.20), 0.35), ((0.05, 0.10), (0.30, -0.2), 0.30)])
def test_headroom_takes_the_worst_forward_bc_over_both_echoes(tmp_path, capsys, post_bc, disc_bc, worst):
    write_headroom(tmp_path, post_bc, disc_bc)
    post.headroom(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["vbc_post_v"] == pytest.approx(worst)
    assert values["vce_max_v"] == pytest.approx(1.4)
    assert values["quad_vce_min_v"] == pytest.approx(1.4)
    # 32 units of 20 uA at code 10, 0.3 % below code 00
    assert values["input_bias_ua"] == pytest.approx(638.08)
    assert values["emitter_step_pct"] == pytest.approx(0.3)


def test_headroom_fails_without_the_36_ua_echo(tmp_path):
    write_headroom(tmp_path, (0.1, 0.1), (0.1, 0.1))
    (tmp_path / "echo36_00.raw").unlink()
    with pytest.raises(FileNotFoundError):
        post.headroom(tmp_path)


def test_headroom_fails_on_a_node_missing_from_an_echo(tmp_path):
    write_headroom(tmp_path, (0.1, 0.1), (0.1, 0.1))
    time = np.arange(0, 60e-9, 0.1e-9)
    write_named(tmp_path / "echo_10.raw", time, {"v(xk.xp)": np.full(time.shape, 1.6)})
    with pytest.raises(KeyError):
        post.headroom(tmp_path)
