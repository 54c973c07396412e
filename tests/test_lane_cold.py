from sim import lane_cold

LINE = ("lane ss temp=-40.0 vtx=1.89: errors=7, bits=128, eye_h_v=1.7068, eye_w_ui=0.97904, energy_pj=5.7824\n"
        "Not a sign-off. Schematic of tx_clkdiv; runs in build/lane_cold/mem189/spec\n")
EQUAL, HIGH, NOMINAL = lane_cold.CONDITIONS


def run(condition, status, text):
    return lane_cold.Run(condition, status, 9.5, text, "abc1234")


def test_figures_are_read_from_the_signoff_line():
    assert lane_cold.figures(LINE) == {"errors": 7, "bits": 128, "eye_h_v": 1.7068, "eye_w_ui": 0.97904,
                                       "energy_pj": 5.7824}


def test_no_figure_line_gives_no_figures():
    assert lane_cold.figures("slice.py lane: lane_rx_tb compared no bits\n") == {}


def test_equal_supplies_leave_vtx_to_the_corner_and_the_others_set_it():
    assert not any(word.startswith("vtx=") for word in EQUAL.command())
    assert "vtx=1.89" in HIGH.command() and "vtx=1.80" in NOMINAL.command()
    folders = {condition.command()[-1] for condition in lane_cold.CONDITIONS}
    assert len(folders) == 3


def test_record_names_errors_codes_and_key(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cold, "OUTPUT", tmp_path / "cold.md")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    failed = lane_cold.record([run(HIGH, 0, LINE + "lane: dll codes 7 and 7\n")])
    text = (tmp_path / "cold.md").read_text()
    assert failed and failed[0].condition is HIGH
    assert "read 7 of 128 bits wrong" in text
    assert "abc1234" in text and "--at vtx=1.89" in text
    assert "| DLL codes, trained on the model's curve | 7 and 7 |" in text
    assert "crossed:lane:ss_cold_mem189" in text


def test_a_clean_run_is_not_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cold, "OUTPUT", tmp_path / "cold.md")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    clean = LINE.replace("errors=7", "errors=0")
    assert lane_cold.record([run(EQUAL, 0, clean)]) == []
    assert "Every run reads all its bits right." in (tmp_path / "cold.md").read_text()


def test_a_clean_figure_line_with_a_failed_exit_is_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cold, "OUTPUT", tmp_path / "cold.md")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    clean = LINE.replace("errors=7", "errors=0")
    assert len(lane_cold.record([run(EQUAL, 1, clean)])) == 1


def test_record_of_a_failed_run_keeps_its_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cold, "OUTPUT", tmp_path / "cold.md")
    monkeypatch.setattr(lane_cold, "RUNS", tmp_path)
    lane_cold.record([run(NOMINAL, 1, "slice.py lane: no word clock edge in 9.375e-09..1.281e-08 s\n")])
    text = (tmp_path / "cold.md").read_text()
    assert "did not end with figures" in text
    assert "no word clock edge" in text
    assert "| exit status | 1 |" in text
    assert "crossed:lane:ss_cold_mem180" in text


def test_bench_lines_come_from_the_run_folder(tmp_path):
    folder = tmp_path / "spec" / "lane" / "ss_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lane: burst 0 first loads 0, 307 ps\nerrors = 0\n"
                                        "lane: burst 0 first loads 0, 307 ps\n")
    assert lane_cold.bench_lines("slice.py lane: stopped\n", tmp_path) == ["slice.py lane: stopped",
                                                                           "lane: burst 0 first loads 0, 307 ps"]


def test_codes_are_the_last_ones_logged():
    assert lane_cold.trained_codes(["lane: dll codes 7 and 7", "lane: dll codes 9 and 8"]) == (9, 8)
    assert lane_cold.trained_codes(["lane: dll codes seven and 7"]) is None
    assert lane_cold.trained_codes([]) is None
