from sim import lane_cold

LINE = ("lane ss temp=-40.0: errors=7, bits=128, eye_h_v=1.7068, eye_w_ui=0.97904, energy_pj=5.7824\n"
        "Not a sign-off. Schematic of tx_clkdiv; runs in build/signoff/dq_slice.sim.lane/spec\n")


def test_figures_are_read_from_the_signoff_line():
    assert lane_cold.figures(LINE) == {"errors": 7, "bits": 128, "eye_h_v": 1.7068, "eye_w_ui": 0.97904,
                                       "energy_pj": 5.7824}


def test_no_figure_line_gives_no_figures():
    assert lane_cold.figures("slice.py lane: lane_rx_tb compared no bits\n") == {}


def test_record_names_errors(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cold, "OUTPUT", tmp_path / "cold.md")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    lane_cold.record(0, 9.5, LINE, "abc1234")
    text = (tmp_path / "cold.md").read_text()
    assert "read 7 of 128 bits wrong" in text
    assert "abc1234" in text and "--at temp=-40" in text


def test_record_of_a_failed_run_keeps_its_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cold, "OUTPUT", tmp_path / "cold.md")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    lane_cold.record(1, 3.0, "slice.py lane: no word clock edge in 9.375e-09..1.281e-08 s\n", "abc1234")
    text = (tmp_path / "cold.md").read_text()
    assert "did not end with figures" in text
    assert "no word clock edge" in text
    assert "| exit status | 1 |" in text


def test_bench_lines_come_from_the_run_folder(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "lane" / "ss_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lane: burst 0 first loads 0, 307 ps\nerrors = 0\n"
                                        "lane: burst 0 first loads 0, 307 ps\n")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    assert lane_cold.bench_lines("slice.py lane: stopped\n") == ["slice.py lane: stopped",
                                                                 "lane: burst 0 first loads 0, 307 ps"]
