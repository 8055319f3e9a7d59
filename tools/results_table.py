import argparse
import pathlib
import subprocess
import sys
import tomllib

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def netlists(config):
    # Which cells the run simulated from their extracted layouts, as the configuration lists them.
    settings = tomllib.loads(pathlib.Path(config).read_text())
    cells = settings["library"]["cells"]
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    return drawn, [cell for cell in cells if cell not in drawn]


def netlist_note(drawn, schematic):
    if not drawn:
        return "schematic netlists with estimated wire loads."
    note = (f"{', '.join(drawn)} from their extracted layouts, "
            f"{', '.join(schematic)} as schematics with estimated wire loads.")
    if schematic:
        note += " The Status column is sign-off's own wording; the Netlists column says what each row simulated."
    return note


def with_netlist_column(rows, drawn, schematic):
    # Every row's benches simulate the same mix of netlists; the column says which.
    label = f"{len(drawn)} extracted, {len(schematic)} schematic" if drawn and schematic else (
        "extracted" if drawn else "schematic")
    lines = rows.splitlines()
    out = [lines[0] + " Netlists |", lines[1] + "---|"]
    out += [line + f" {label} |" for line in lines[2:]]
    return "\n".join(out)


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
    drawn, schematic = netlists(args.config)
    note = f"From `{args.run}` on commit {commit}: {netlist_note(drawn, schematic)}"
    rows = with_netlist_column(rows, drawn, schematic)
    readme.write_text(f"{head}{BEGIN}\n{note}\n\n{rows}\n{END}{tail}")


if __name__ == "__main__":
    main()
