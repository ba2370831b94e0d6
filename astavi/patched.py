"""Specification rows of balun_lna on patched copies of the project

Each patch is applied to a copy of the project, the netlists are built there,
and `signoff run --only spec` judges every row at every corner on the schematic.
The rows that pass on an unpatched copy and fail on the patched one are the
rows that catch the patch. These runs are a study and gate nothing: the faults
that gate are the [[fault]] entries of the configuration.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLEAN = "unpatched"


class PatchedError(Exception):
    pass


def run(command, cwd, log):
    """Run a command into a log file and return its exit status"""
    print(f"running {' '.join(command)} in {cwd}", flush=True)
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    return status


def copy(root, folder):
    """A copy of the project without its build, virtual environment and history"""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if run(["rsync", "-a", "--exclude", "/build", "--exclude", "/.venv", "--exclude", "/.git",
            f"{root}/", f"{folder}/"], root, folder.parent / f"{folder.name}.rsync.log") != 0:
        raise PatchedError(f"{folder}: the copy failed")

    # Share the virtual environment, whose benches' post scripts import the copy's own astavi
    if (root / ".venv").exists():
        (folder / ".venv").symlink_to(root / ".venv")


def items(report_path):
    """{item: (status, text)} of the spec check of a signoff report"""
    path = Path(report_path)
    if not path.is_file():
        raise PatchedError(f"{path}: signoff wrote no report")
    try:
        report = json.loads(path.read_text())
    except ValueError:
        raise PatchedError(f"{path}: the report is not JSON") from None
    try:
        found = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise PatchedError(f"{path}: no spec check in the report") from None
    if not isinstance(found, list):
        raise PatchedError(f"{path}: the items of the spec check are not a list")
    out = {}
    for item in found:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise PatchedError(f"{path}: unreadable item {item!r}")
        # Leave out the pending list's own items, which say that a row under it now passes
        if item["name"].startswith("pending/"):
            continue
        if item["name"] in out:
            raise PatchedError(f"{path}: item {item['name']} is given twice")
        if item["status"] not in ("pass", "fail"):
            raise PatchedError(f"{path}: item {item['name']} is {item['status']!r}, neither pass nor fail")
        out[item["name"]] = (item["status"], item["text"])
    if not out:
        raise PatchedError(f"{path}: the spec check has no items")
    return out


def caught(clean, patched):
    """Items that pass on the clean copy and fail on the patched one, as {item: text}"""
    missing = sorted(set(clean) ^ set(patched))
    if missing:
        raise PatchedError(f"the runs judged different items: {', '.join(missing)}")
    return {name: patched[name][1] for name in clean
            if clean[name][0] == "pass" and patched[name][0] == "fail"}


def masked(clean, patched):
    """Items that fail on both copies with other figures, which hide a catch until they pass

    A row's own item fails on both while the block has no layout, so only its
    items with a netlist (ROW/schematic) are compared.
    """
    return {name: (clean[name][1], patched[name][1]) for name in clean
            if "/" in name and name in patched and clean[name][0] == patched[name][0] == "fail"
            and clean[name][1] != patched[name][1]}


def judge(root, folder, config, patch, jobs):
    """Items of the spec check on a copy, with the patch applied when one is given"""
    copy(root, folder)
    if patch is not None:
        if run(["patch", "-p1", "--batch", "--forward", "-i", str(Path(patch).resolve())],
               folder, folder / "patch.log") != 0:
            raise PatchedError(f"{patch}: does not apply, see {folder / 'patch.log'}")
    if run(["make", "netlist"], folder, folder / "netlist.log") != 0:
        raise PatchedError(f"{folder}: make netlist failed, see {folder / 'netlist.log'}")

    # Run the specification's rows, which exits 1 when a row fails
    out = folder / "build" / "signoff_spec"
    status = run(["signoff", "run", config, "--only", "spec", "--out", str(out), "-j", str(jobs)],
                 folder, folder / "signoff.log")
    if status not in (0, 1):
        raise PatchedError(f"{folder}: signoff exited with {status}, see {folder / 'signoff.log'}")
    return items(out / "report.json")


def title(patch):
    """The first sentence of a patch's header, after 'Deliberate test bug'"""
    if not Path(patch).is_file():
        raise PatchedError(f"{patch}: no such patch")
    head = []
    for line in Path(patch).read_text().splitlines():
        if line.startswith("--- "):
            break
        head.append(line.strip())
    text = " ".join(head)
    if not text.startswith("Deliberate test bug") or ":" not in text:
        raise PatchedError(f"{patch}: its header does not start with 'Deliberate test bug' and a colon "
                           "before the change")
    return text.split(":", 1)[1].split(". ")[0].strip().rstrip(".")


def table(results, config, shown):
    lines = ["# Specification rows on patched copies of balun_lna", "",
             f"Generated by `python -m astavi.patched {config} --table ...` (astavi/patched.py) from one "
             "`signoff run --only spec` on an unpatched copy and one on each patched copy, all on the "
             "schematic. A row catches a patch when it passes on the unpatched copy and fails on the "
             "patched one. These runs gate nothing.", "",
             "| Patch | Change | Caught by | Figure |", "|---|---|---|---|"]
    for patch, (text, found, judged) in results.items():
        if patch == CLEAN:
            continue
        if not found:
            lines.append(f"| {patch} | {text} | no row | |")
        for item, figure in sorted(found.items()):
            lines.append(f"| {patch} | {text} | {item} | {figure} |")
    hidden = [(patch, item, pair) for patch, (_, _, judged) in results.items() if patch != CLEAN
              for item, pair in sorted(masked(results[CLEAN][2], judged).items())]
    if hidden:
        lines += ["", "Rows that already fail on the unpatched copy and give another figure on a patched one. "
                  "Such a row can catch the patch only once the design meets it:", "",
                  "| Patch | Item | Unpatched | Patched |", "|---|---|---|---|"]
        lines += [f"| {patch} | {item} | {before} | {after} |" for patch, item, (before, after) in hidden]
    if shown:
        lines += ["", "Figures of chosen rows on every copy, whether caught or not:", "",
                  "| Copy | Item | Status | Figure |", "|---|---|---|---|"]
        for patch, (_, _, judged) in results.items():
            for item in shown:
                status, figure = judged[item]
                lines.append(f"| {patch} | {item} | {status} | {figure} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m astavi.patched", description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("patches", nargs="+")
    parser.add_argument("--table", help="write the Markdown table here")
    parser.add_argument("--show", action="append", default=[], help="an item whose figure the table gives for every copy")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    args = parser.parse_args(argv)

    work = ROOT / "build" / "patched"
    try:
        titles = {Path(patch).stem: title(patch) for patch in args.patches}
        if len(titles) != len(args.patches) or CLEAN in titles:
            raise PatchedError(f"two patches share a name, or one is named {CLEAN}")
        clean = judge(ROOT, work / CLEAN, args.config, None, args.jobs)
        unknown = [item for item in args.show if item not in clean]
        if unknown:
            raise PatchedError(f"no item {', '.join(unknown)} in the spec check")
        results = {CLEAN: ("", {}, clean)}
        for patch in args.patches:
            name = Path(patch).stem
            judged = judge(ROOT, work / name, args.config, patch, args.jobs)
            found = caught(clean, judged)
            results[name] = (titles[name], found, judged)
            print(f"{name}: " + (", ".join(sorted(found)) if found else "caught by no row"), flush=True)
            for item, text in sorted(found.items()):
                print(f"  {item}: {text}")
            for item, (before, after) in sorted(masked(clean, judged).items()):
                print(f"  already failing, {item}: {before} -> {after}")
    except PatchedError as error:
        print(f"astavi patched: {error}", file=sys.stderr)
        return 1
    if args.table:
        Path(args.table).write_text(table(results, args.config, args.show))
        print(f"astavi patched: wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
