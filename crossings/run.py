#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figil import spice  # noqa: E402

CONFIG = "crossings/figil.toml"
QUICK_CHECKS = ["tests/test_oscillator.py", "tests/test_converters.py", "tests/test_divider.py", "tests/test_pfd.py",
                "tests/test_pulse_gen.py", "tests/test_charge_pump.py"]
# longest first, so that the short runs fill in behind them
ORDER = ["divider", "cml2cmos", "ring", "pulse_gen", "retime_ff", "injection", "ref_buffer", "pfd", "replica_bias",
         "charge_pump", "out_buffer", "loop_filter"]
KEY_FIGURES = {
    "ring": ["failed_runs", "f_min_mhz", "f_max_mhz", "overlap_mhz", "kvco_min", "kvco_max", "swing_min_v",
             "swing_max_v"],
    "injection": ["beta", "beta_early", "beta_late", "v_terminal_max"],
    "replica_bias": ["hold_settle_ns_from_top", "hold_settle_ns_from_bottom", "i_fine_045_ua_band7",
                     "i_fine_125_ua_band7"],
    "cml2cmos": ["t_conv_ps_buf_700", "t_conv_ps_div_700", "duty_pct_buf_700", "swing_pct_buf_1100",
                 "power_uw_buf_700"],
    "out_buffer": ["out_high_700", "out_low_700", "duty_pct_700"],
    "retime_ff": ["offset_ps_m5", "q_m5", "offset_ps_p5", "q_p5"],
    "divider": ["ratio_7_700", "spread_7_700", "ratio_7", "power_uw", "clk_drive_uw", "t_clk_fb_ps"],
    "pfd": ["up_align_ps", "dn_align_ps", "reset_ps", "window_delay_ps"],
    "ref_buffer": ["rise_ps", "fall_ps", "duty_pct", "hysteresis_mv", "power_uw"],
    "charge_pump": ["i_up_ua_n7_b0_v085", "i_dn_ua_n7_b0_v085", "i_up_ua_n7_b1_v085", "i_dn_ua_n7_b1_v085"],
    "loop_filter": ["fz_mhz"],
    "pulse_gen": ["width_thr_ps", "inj_rest_v", "inj_peak_v", "step_ps", "max_pair_v"],
}


def run_bench(bench, corner, folder):
    """One signoff sim of one bench at one corner in its own folder; its return code, processor seconds,
    figures and, for a failed run, the reason."""
    out = folder / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    started = time.monotonic()
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1")) as process:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall_s = time.monotonic() - started
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(output)

    # a deck bench prints into run.log, a command bench into command.log
    runs = out / "spec" / bench / corner
    logs = [runs / "run.log", runs / "command.log"]
    text = "\n".join(log.read_text(errors="replace") for log in logs if log.exists())
    figures = spice.figures(text)
    # the ring bench prints nothing when a band fails, so read the band table that it left
    if bench == "ring" and (runs / "ring_bands.log").exists():
        figures = spice.figures((runs / "ring_bands.log").read_text(errors="replace")) | figures

    reason = ""
    if process.returncode != 0:
        tail = [line.strip() for line in output.split("\n") if line.strip()]
        reason = f"signoff sim exited {process.returncode}: {tail[-1] if tail else 'no output'}"
    elif not figures:
        reason = "the run printed no figures"
    return {"bench": bench, "corner": corner, "returncode": process.returncode, "failed": bool(reason),
            "reason": reason, "processor_s": usage.ru_utime + usage.ru_stime, "wall_s": wall_s,
            "figures": figures}


def judge(corner, folder):
    """The quick checks of every block against this corner's figures; a list of {test, benches, outcome, reason}."""
    result = folder / f"checks.{corner}.json"
    environment = dict(os.environ, CROSSINGS_RUN=str(folder), CROSSINGS_CORNER=corner, CROSSINGS_RESULT=str(result),
                       PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    command = [sys.executable, "-m", "pytest", "-q", "-m", "bench", "-p", "no:cacheprovider", "-p", "no:xdist",
               "-p", "crossings.judge", *QUICK_CHECKS]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    (folder / f"checks.{corner}.log").write_text(done.stdout + done.stderr)
    if not result.exists():
        raise SystemExit(f"the quick checks at {corner} wrote no results (pytest exited {done.returncode}); "
                         f"see {folder / f'checks.{corner}.log'}")
    return json.loads(result.read_text())


def number(value):
    if value is None:
        return "not printed"
    if not math.isfinite(value):
        return "failed"
    return f"{value:.4g}"


def block_rows(runs, checks, corners, benches):
    """{(bench, corner): verdict, passed, missed, listed and unjudged checks}."""
    rows = {}
    for corner in corners:
        for bench in benches:
            run = runs[bench][corner]
            own = [check for check in checks[corner] if check["benches"] and check["benches"][0] == bench]
            missed = [check for check in own if check["outcome"] == "miss"]
            listed = [check for check in own if check["outcome"] == "listed miss"]
            unjudged = [check for check in own if check["outcome"] == "not judged"]
            passed = [check for check in own if check["outcome"] == "pass"]
            verdict = "miss" if run["failed"] or missed or not passed else "pass"
            rows[bench, corner] = {"verdict": verdict, "passed": len(passed), "missed": missed, "listed": listed,
                                   "unjudged": unjudged}
    return rows


def summary_text(runs, rows, corners, benches, settings, total):
    lines = ["# Block benches at the crossed corners", "",
             f"Configuration {CONFIG} at commit {total['commit']}, schematic, through signoff sim.", "",
             "| corner | process | vdd (V) | temp (C) | res | cap |", "|---|---|---|---|---|---|"]
    for corner in corners:
        setting = settings[corner]
        lines.append(f"| {corner} | {setting['process']} | {setting['vdd']} | {setting['temp']} | "
                     f"{setting.get('res', 'typical')} | {setting.get('cap', 'typical')} |")
    lines += ["", "| block | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for bench in benches:
        cells = []
        for corner in corners:
            row = rows[bench, corner]
            cell = f"{row['verdict']} ({row['passed']} passed"
            if row["missed"]:
                cell += f", {len(row['missed'])} missed"
            if row["listed"]:
                cell += f", {len(row['listed'])} listed"
            if row["unjudged"]:
                cell += f", {len(row['unjudged'])} not judged"
            cells.append(cell + ")")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    for bench in benches:
        lines += ["", f"## {bench}", "", "| figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in KEY_FIGURES.get(bench, []):
            lines.append(f"| {name} | " + " | ".join(number(runs[bench][corner]["figures"].get(name))
                                                    for corner in corners) + " |")
        lines.append("| processor s | " + " | ".join(f"{runs[bench][corner]['processor_s']:.1f}"
                                                    for corner in corners) + " |")
        notes = []
        for corner in corners:
            run, row = runs[bench][corner], rows[bench, corner]
            if run["failed"]:
                notes.append(f"- {corner}: run failed, {run['reason']}")
            for kind, found in (("missed", row["missed"]), ("listed miss", row["listed"]),
                                ("not judged", row["unjudged"])):
                grouped = {}
                for check in found:
                    grouped.setdefault(check["reason"], []).append(check["test"].split("::")[-1])
                for reason, tests in grouped.items():
                    label = kind
                    if len(tests) > 3:
                        label = f"{kind} ({len(tests)} cases)"
                        tests = list(dict.fromkeys(test.split("[")[0] for test in tests))
                    notes.append(f"- {corner}: {label} {', '.join(tests)}: {reason}")
        if notes:
            lines += [""] + notes

    lines += ["", f"{total['runs']} signoff sim runs, {total['processor_s']:.0f} processor s in all "
              f"({total['bench_processor_s']:.0f} s in the benches), {total['wall_s']:.0f} s of wall time."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--out", default="build/crossings", help="run folder, emptied of earlier runs' results")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    arguments = parser.parse_args()
    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("runs.json", "summary.json", "summary.md"):
        (folder / stale).unlink(missing_ok=True)

    config = tomllib.loads((ROOT / CONFIG).read_text())
    settings = {corner["name"]: corner for corner in config["corner"]}
    corners = list(settings)
    names = [bench["name"] for bench in config["bench"]]
    benches = [name for name in ORDER if name in names] + [name for name in names if name not in ORDER]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    started = time.monotonic()

    jobs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = list(pool.map(lambda job: run_bench(*job, folder), jobs))
    runs = {bench: {} for bench in benches}
    for run in done:
        runs[run["bench"]][run["corner"]] = run
        state = f"failed, {run['reason']}" if run["failed"] else "done"
        print(f"{run['bench']} {run['corner']}: {state} ({run['processor_s']:.1f} processor s)", flush=True)
    (folder / "runs.json").write_text(json.dumps(runs, indent=1))

    checks = {corner: judge(corner, folder) for corner in corners}
    rows = block_rows(runs, checks, corners, benches)
    total = {"commit": commit + (" with uncommitted changes" if dirty else ""), "runs": len(done),
             "bench_processor_s": sum(run["processor_s"] for run in done), "processor_s": spice.processor_s(),
             "wall_s": time.monotonic() - started}
    (folder / "summary.json").write_text(json.dumps(
        {"total": total, "corners": settings, "runs": runs, "checks": checks,
         "blocks": {f"{bench}:{corner}": row for (bench, corner), row in rows.items()}}, indent=1))
    text = summary_text(runs, rows, corners, benches, settings, total)
    (folder / "summary.md").write_text(text)
    print(text)
    # every miss is in the summary; the target fails so that a miss is not read as a pass
    sys.exit(1 if any(row["verdict"] != "pass" for row in rows.values()) else 0)


if __name__ == "__main__":
    main()
