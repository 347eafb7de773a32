"""ngspice runs of test decks"""

import re
import subprocess


def printed_figures(folder, name, lines, required):
    """Run the deck lines as folder/name in batch mode and return the name = value lines it printed.

    A figure of required that the run did not print fails, with the end of ngspice's output.
    """
    (folder / name).write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [figure for figure in required if figure not in figures]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures
