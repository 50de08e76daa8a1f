import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from foyvane.measure import line_state, rms_phase_error
from foyvane.production import (STATES, TRUTH_COLUMNS, centre, code_windows, judge_cases, read_selftest,
                                read_sparams, reference, worst_step_deg, load_simulated, case_paths, is_reference)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "production"
CONFIG = "benches/production.toml"
RUNS = ROOT / "build" / "signoff" / "production"

# each process at the tester's 27 c and at the two ends of the temperature range
PROCESSES = {"tt": ("tt", "tt_cold", "tt_hot"), "ss": ("ss_27", "ss_cold", "ss_hot"),
             "ff": ("ff_27", "ff_cold", "ff_hot")}
TEMPERATURES = ("27 C", "-40 C", "125 C")
SAMPLES = 6

# q of the section spirals in the lossy part, against 15 as designed. set by hand so that the
# mean loss at 60 ghz rises by about 2 db at tt, which the case's own run reports
LOSSY_Q = 10.3

SHORT_STEP = 0.9

# fault cases whose selftest run finds no operating point, so that they have no readings. their
# sparams runs are still made, and the summary prints them as not simulated
UNSOLVED = {"ff_section_6_unit_stuck": "its selftest run at ff_27 stops at the operating point (timestep too "
                                       "small at the bias reference's npn13G2), also with 1000 gmin and source "
                                       "steps"}


def replace(text, old, new, count=1):
    if text.count(old) != count:
        raise ValueError(f"'{old}' found {text.count(old)} times, {count} expected")
    return text.replace(old, new)


def subcircuit(text, name, new_name):
    """A copy of one subcircuit of a netlist under another name."""
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}\n", text, re.M | re.S)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    copied = replace(found.group(0), f".subckt {name} ", f".subckt {new_name} ")
    return replace(copied, f".ends {name}\n", f".ends {new_name}\n")


def stuck_unit(section):
    """The unit of the first cell of one section with its control tied to ground, so it never switches on."""
    def edit(project):
        path = project / "netlists" / "section.spice"
        text = path.read_text()
        cell = subcircuit(text, "ladder_cell", "ladder_cell_stuck")
        cell = replace(cell, "xunit p n ctl varactor", "xunit p n 0 varactor")
        cell = replace(cell, "xwell ctl 0 ", "xwell 0 0 ")
        line = subcircuit(text, "section", "section_stuck")
        line = replace(line, "xc1 ap an m1p m1n ctl ladder_cell ", "xc1 ap an m1p m1n ctl ladder_cell_stuck ")
        path.write_text(text + "\n" + cell + "\n" + line)

        path = project / "netlists" / "shifter.spice"
        before = f"n{section - 1}p n{section - 1}n" if section > 1 else "inp inn"
        drawn = f"xs{section} {before} n{section}p n{section}n c{section} section\n"
        path.write_text(replace(path.read_text(), drawn, drawn.replace(" section\n", " section_stuck\n")))
    return edit


def lossy_line(project):
    path = project / "netlists" / "section.spice"
    path.write_text(replace(path.read_text(), "spiral l={l/2}\n", f"spiral l={{l/2}} q={LOSSY_Q}\n", count=4))


def line_edit(netlist, drawn, broken):
    def edit(project):
        path = project / "netlists" / netlist
        path.write_text(replace(path.read_text(), drawn, broken))
    return edit


def stuck_section(section, level):
    line = f"xd{section} t{section} c{section} vdd vss driver"
    tied = "vss" if level == "on" else "vdd"
    return line_edit("foyvane.spice", line, f"xd{section} {tied} c{section} vdd vss driver")


def faults():
    """Each simulated fault as (name, process, what it is, edit of a copy of the project)."""
    cases = []
    for section in range(1, 8):
        cases.append((f"section_{section}_stuck_on", "tt", f"the driver input of section {section} tied to ground",
                      stuck_section(section, "on")))
        cases.append((f"section_{section}_stuck_off", "tt", f"the driver input of section {section} tied to vdd",
                      stuck_section(section, "off")))
        cases.append((f"section_{section}_unit_stuck", "tt",
                      f"the varactor unit of the first cell of section {section} with its control tied to ground",
                      stuck_unit(section)))
    swap = "xd8 swap_n swap vdd vss driver\nxd9 swap_b_n swap_b vdd vss driver"
    cases.append(("swap_stuck_straight", "tt", "both swap driver inputs tied so that the quad stays straight",
                  line_edit("foyvane.spice", swap, "xd8 vdd swap vdd vss driver\nxd9 vss swap_b vdd vss driver")))
    cases.append(("swap_stuck_crossed", "tt", "both swap driver inputs tied so that the quad stays crossed",
                  line_edit("foyvane.spice", swap, "xd8 vss swap vdd vss driver\nxd9 vdd swap_b vdd vss driver")))
    for axis in "iq":
        line = f"det_{axis}_p det_{axis}_n vtest nbias off vss gilbert"
        cases.append((f"dead_{axis}_detector", "tt", f"the tail bias of the {axis.upper()} Gilbert cell tied to ground",
                      line_edit("selftest.spice", line, f"det_{axis}_p det_{axis}_n vtest vss off vss gilbert")))
    cases.append(("lossy_line", "tt", f"the section spirals at a q of {LOSSY_Q} instead of 15", lossy_line))
    for process in ("ss", "ff"):
        cases.append((f"{process}_section_4_stuck_off", process, "the driver input of section 4 tied to vdd",
                      stuck_section(4, "off")))
        cases.append((f"{process}_section_6_unit_stuck", process,
                      "the varactor unit of the first cell of section 6 with its control tied to ground",
                      stuck_unit(6)))
        cases.append((f"{process}_lossy_line", process, f"the section spirals at a q of {LOSSY_Q} instead of 15",
                      lossy_line))
    return cases


class Cores:
    """Counts the cores in use and hands them out in the order asked for, so that a run of several
    samples is not kept waiting by single runs that free one core at a time."""

    def __init__(self, total):
        self.total = total
        self.free = total
        self.queue = []
        self.condition = threading.Condition()

    def take(self, count):
        count = min(count, self.total)
        ticket = object()
        with self.condition:
            self.queue.append(ticket)
            self.condition.wait_for(lambda: self.queue[0] is ticket and self.free >= count)
            self.queue.pop(0)
            self.free -= count
            self.condition.notify_all()
        return count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


@dataclass
class Job:
    """Runs of one part, or of one process and its samples, each (bench, corner, samples)."""
    name: str
    runs: list
    edit: object = None
    folders: dict = field(default_factory=dict)


def sim_name(bench, corner, samples):
    return f"{bench}_{corner}_samples" if samples else f"{bench}_{corner}"


def run_folders(folder, bench, corner, samples):
    """The runs of one sim: the corner itself, or its mismatch samples, which a sim with samples holds alone."""
    names = [f"{corner}_sample_{k}" for k in range(1, samples + 1)] if samples else [corner]
    return [folder / "spec" / bench / name for name in names]


def part_runs(home, bench, corner, samples):
    """The corner's run and then its samples', from the job's folder."""
    runs = run_folders(home / sim_name(bench, corner, 0), bench, corner, 0)
    if samples:
        runs += run_folders(home / sim_name(bench, corner, samples), bench, corner, samples)
    return runs


def sims(runs):
    """Each (bench, corner, samples) as a sim of the corner and, with samples, a second sim of them."""
    return [(bench, corner, count) for bench, corner, samples in runs for count in sorted({0, samples})]


def finished(folder, bench, corner, samples):
    return all((run / "post.log").exists() for run in run_folders(folder, bench, corner, samples))


def simulate(project, bench, corner, samples, cores, folder):
    """One signoff sim of a bench, which must leave the bench's post.log in every run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(folder)]
    # the benches' post scripts run as python3 and import the project's package
    path = f"{Path(sys.executable).parent}:{os.environ['PATH']}"
    subprocess.run(command, cwd=project, env={**os.environ, "PATH": path}, stdout=subprocess.DEVNULL,
                   stderr=subprocess.STDOUT)
    if not finished(folder, bench, corner, samples):
        raise RuntimeError(f"a run of {bench} at {corner} holds no post.log, see {folder}")


def copy(destination):
    """The project without its history, tests, documents and earlier runs, but with the built logic and core."""
    def ignore(folder, names):
        skipped = {".venv", ".git", "tests", "doc", "flow", "magic", "touchstone", "tables", "matplotlib"}
        if Path(folder) == ROOT / "build":
            skipped.add("signoff")
        return [name for name in names if name in skipped]
    shutil.copytree(ROOT, destination, ignore=ignore)


def execute(job, scratch, cores, keep):
    """Every run of a job that its folder does not hold yet, a fault's in its own copy of the project."""
    home = RUNS / job.name
    missing = [(bench, corner, samples) for bench, corner, samples in sims(job.runs)
               if not (keep and finished(home / sim_name(bench, corner, samples), bench, corner, samples))]
    project = ROOT
    if missing and job.edit:
        project = scratch / job.name
        copy(project)
        job.edit(project)
    try:
        for bench, corner, samples in missing:
            name = sim_name(bench, corner, samples)
            folder = project / "build" / "signoff" / "case" / name if job.edit else home / name
            held = cores.take(max(samples, 1))
            try:
                shutil.rmtree(folder, ignore_errors=True)
                simulate(project, bench, corner, samples, held, folder)
            finally:
                cores.give(held)
            if job.edit:
                shutil.rmtree(home / name, ignore_errors=True)
                shutil.copytree(folder, home / name)
    finally:
        if project != ROOT:
            shutil.rmtree(project, ignore_errors=True)
    return home


def jobs():
    found = []
    for process, corners in PROCESSES.items():
        found.append(Job(f"healthy_{process}", [("selftest", corners[0], SAMPLES)] +
                         [("sparams", corner, SAMPLES) for corner in corners]))
    for name, process, _, edit in faults():
        corners = PROCESSES[process]
        readings = [] if name in UNSOLVED else [("selftest", corners[0], 0)]
        found.append(Job(name, readings + [("sparams", corner, 0) for corner in corners], edit))
    return found


def header(origin):
    return f"# generated by scripts/production_cases.py from {origin}\n"


def write_part(name, origin, readings, shift=None, loss=None):
    with open(CASES / f"{name}.csv", "w") as table:
        table.write(header(origin))
        if shift is None:
            table.write("state,i_mv,q_mv\n")
            for state, value in enumerate(readings):
                table.write(f"{state},{value.real:.2f},{value.imag:.2f}\n")
        else:
            table.write("state,i_mv,q_mv,s21_shift_deg,s21_loss_db\n")
            for state, value in enumerate(readings):
                table.write(f"{state},{value.real:.2f},{value.imag:.2f},{shift[state]:.2f},{loss[state]:.3f}\n")


def short_step(readings):
    """Readings turned about their centre as if every section gave a fixed share less of its step."""
    turn = np.radians((1 - SHORT_STEP) * 22.5 * sections())
    middle = centre(readings)
    return middle + (readings - middle) * np.exp(1j * turn)


def sections():
    return line_state(np.arange(STATES)) % 8


def short_step_truth(shift, figures):
    """The S21 figures of a part whose every section gives a fixed share less of its step, at 60 GHz."""
    moved = shift - (1 - SHORT_STEP) * 22.5 * (sections() - sections()[0])
    return {**figures, "step_error_deg": worst_step_deg(moved), "rms_error_deg": rms_phase_error(moved)}


def collect():
    """Case tables, the drift of every process and each case's own S21, from the runs in build."""
    CASES.mkdir(parents=True, exist_ok=True)
    for path in case_paths(CASES):
        path.unlink()
    truth = {}
    nominal = {}
    for process, corners in PROCESSES.items():
        home = RUNS / f"healthy_{process}"
        s21 = {corner: [read_sparams(run) for run in part_runs(home, "sparams", corner, SAMPLES)]
               for corner in corners}
        nominal[process] = [s21[corner][0] for corner in corners]
        selftests = part_runs(home, "selftest", corners[0], SAMPLES)
        for sample, run in enumerate(selftests):
            shift, loss, _ = s21[corners[0]][sample]
            write_part(f"healthy_{run.name}", f"the selftest bench, {run.name.replace('_', ' ')}, no fault, with "
                       f"the S21 of the sparams bench at 60 GHz of the same part", read_selftest(run), shift, loss)
            truth[f"healthy_{run.name}"] = [s21[corner][sample][2] for corner in corners]

    for name, process, what, _ in faults():
        if name in UNSOLVED:
            continue
        home = RUNS / name
        corners = PROCESSES[process]
        results = [read_sparams(part_runs(home, "sparams", corner, 0)[0])
                   for corner in corners]
        write_part(name, f"the selftest bench at {corners[0]} with {what} (mean S21 loss "
                   f"{results[0][2]['mean_loss_db']:.2f} dB at 60 GHz in the sparams bench)",
                   read_selftest(part_runs(home, "selftest", corners[0], 0)[0]))
        truth[name] = [figures for _, _, figures in results]

    typical = RUNS / "healthy_tt" / "selftest_tt" / "spec" / "selftest" / "tt"
    write_part("step_10_percent_short", f"the readings of the selftest bench at tt, no fault, each turned about "
               f"their centre as if every section gave {100 * (1 - SHORT_STEP):.0f} % less of its step",
               short_step(read_selftest(typical)))
    truth["step_10_percent_short"] = [short_step_truth(shift, figures) for shift, _, figures in nominal["tt"]]

    with open(CASES / "drift.csv", "w") as table:
        table.write(header("the sparams bench at 60 GHz, each process at 27 C against -40 C and 125 C, no mismatch"))
        table.write("process,end,state,shift_deg,loss_db\n")
        for process, (warm, cold, hot) in nominal.items():
            for end, (shift, loss, _) in (("cold", cold), ("hot", hot)):
                for state in range(STATES):
                    table.write(f"{process},{end},{state},{shift[state] - warm[0][state]:.3f},"
                                f"{loss[state] - warm[1][state]:.3f}\n")

    with open(CASES / "truth.csv", "w") as table:
        table.write(header("the sparams bench on each case's own netlist at its process, at 27 C and both ends; "
                           "the short step from the typical part's phases at 60 GHz"))
        table.write(",".join(TRUTH_COLUMNS) + "\n")
        for name in sorted(truth):
            for temperature, figures in zip(TEMPERATURES, truth[name]):
                table.write(f"{name},{temperature}," + ",".join(f"{figures[column]:.3f}" for column in TRUTH_COLUMNS[2:])
                            + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", nargs="+", help="only these jobs, by name (healthy_PROCESS or a fault)")
    parser.add_argument("--keep", action="store_true", help="take runs already in their folders")
    parser.add_argument("--benches", nargs="+", choices=("selftest", "sparams"),
                        help="only the runs of these benches, and no cases written")
    parser.add_argument("--summary", action="store_true", help="judge the cases in the tree and print, no runs")
    parser.add_argument("-j", type=int, default=8, help="cores, one for each run")
    arguments = parser.parse_args()
    if arguments.summary:
        summary()
        return

    everything = jobs()
    chosen = [job for job in everything if not arguments.jobs or job.name in arguments.jobs]
    if arguments.benches:
        for job in chosen:
            job.runs = [run for run in job.runs if run[0] in arguments.benches]
        chosen = [job for job in chosen if job.runs]
    unknown = sorted(set(arguments.jobs or []) - {job.name for job in everything})
    if unknown:
        sys.exit(f"unknown jobs: {', '.join(unknown)}")

    cores = Cores(arguments.j)
    with tempfile.TemporaryDirectory(prefix="foyvane-cases-") as scratch, \
            ThreadPoolExecutor(max_workers=arguments.j) as pool:
        # the runs of several samples first, since they wait for as many free cores
        order = sorted(chosen, key=lambda job: -max(samples for _, _, samples in job.runs))
        futures = [pool.submit(execute, job, Path(scratch), cores, arguments.keep) for job in order]
        failures = []
        for future in futures:
            try:
                print(f"simulated into {future.result().relative_to(ROOT)}", flush=True)
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(str(error))
    if failures:
        sys.exit("\n".join(failures))
    if arguments.benches:
        return
    collect()
    summary(write_lists=True)


def summary(write_lists=False):
    """Guard bands before and after the i/q correction, the test limits code by code, and every case judged."""
    references = [load_simulated(path) for path in case_paths(CASES) if is_reference(path.stem)]
    before = reference(references, correct=False)
    limits, drifts, cases = judge_cases(CASES)
    step, phase = code_windows(limits, drifts)

    print("| Code | Phase guard before / after (deg) | Step guard before / after (deg) | Loss guard before / after (dB) "
          "| Step error at 27 C (deg) | Phase error at 27 C (deg) |")
    print("|---|---|---|---|---|---|")
    for state in range(STATES):
        print(f"| {state} | {before.offset_guard_deg[state]:.2f} / {limits.offset_guard_deg[state]:.2f} "
              f"| {before.step_guard_deg[state]:.2f} / {limits.step_guard_deg[state]:.2f} "
              f"| {before.gain_guard_db[state]:.2f} / {limits.gain_guard_db[state]:.2f} "
              f"| {step[0][state]:+.2f} to {step[1][state]:+.2f} | {phase[0][state]:+.2f} to {phase[1][state]:+.2f} |")
    print(f"conversion of the reference parts {limits.conversion_db[0]:.2f} to {limits.conversion_db[1]:.2f} dB")
    for drift in drifts:
        print(f"drift to {drift.name}: phase {drift.shift_deg.min():+.2f} to {drift.shift_deg.max():+.2f} deg, "
              f"step {drift.step_deg.min():+.2f} to {drift.step_deg.max():+.2f} deg, "
              f"mean loss {drift.loss_db.mean():+.2f} dB")

    for case in cases:
        part = case.estimate
        verdict = "pass" if case.passed.all() else f"fail {np.flatnonzero(~case.passed).tolist()}"
        expected = "meets every row" if case.expected else "misses " + ", ".join(case.missed_rows)
        if np.isfinite(part.mean_loss_db[0]):
            figures = (f"worst step error at 27 C {np.max(np.abs(part.step_error_deg)):.2f} deg, "
                       f"mean loss {part.mean_loss_db[0]:.2f} to {part.mean_loss_db[1]:.2f} dB")
        else:
            figures = "a detector dead"
        print(f"{case.name}: {verdict}; own S21 {expected}; {figures}")

    for name, reason in UNSOLVED.items():
        print(f"{name}: not simulated, {reason}")

    lists = {"false_rejects": [case.name for case in cases if case.expected and not case.passed.all()],
             "escapes": [case.name for case in cases if not case.expected and case.passed.all()]}
    for name, names in lists.items():
        print(f"{name.replace('_', ' ')}: {' '.join(names) or 'none'}")
        if write_lists:
            with open(CASES / f"{name}.txt", "w") as listing:
                listing.write(header("the cases in this folder, judged by foyvane.production against their own S21"))
                listing.write("".join(f"{case}\n" for case in names))


if __name__ == "__main__":
    main()
