import argparse
import pathlib
import subprocess
import sys
import tomllib

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def netlist_note(config):
    # Which cells the run simulated from their extracted layouts, as the configuration lists them.
    settings = tomllib.loads(pathlib.Path(config).read_text())
    cells = settings["library"]["cells"]
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in cells if cell not in drawn]
    if not drawn:
        return "schematic netlists with estimated wire loads."
    return (f"{', '.join(drawn)} from their extracted layouts, "
            f"{', '.join(schematic)} as schematics with estimated wire loads.")


def main():
    parser = argparse.ArgumentParser(description="Copy the sign-off table of a run into README.md.")
    parser.add_argument("table", nargs="?", default="build/signoff/nelpad/spec/table.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="the command that made the table, as it is to be named")
    parser.add_argument("--config", default="signoff/nelpad.toml")
    args = parser.parse_args()

    table = pathlib.Path(args.table)
    if not table.is_file():
        sys.exit(f"no table at {table}: run sign-off first")
    rows = table.read_text().strip()
    if not rows.startswith("| Row"):
        sys.exit(f"{table} is not a sign-off table")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    readme = pathlib.Path(args.readme)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{readme} has no result markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = f"From `{args.run}` on commit {commit}: {netlist_note(args.config)}"
    readme.write_text(f"{head}{BEGIN}\n{note}\n\n{rows}\n{END}{tail}")


if __name__ == "__main__":
    main()
