import subprocess


class SimulationError(RuntimeError):
    pass


def run(command, folder, log_name, minutes):
    """Run a simulator in folder with its output in log_name, and return the log's text."""
    with open(folder / log_name, "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{command[0]} ran past {minutes} minutes, see {log_name}") from None
    text = (folder / log_name).read_text()
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SimulationError(f"{command[0]} exited with {done.returncode}, see {log_name}:\n{tail}")

    # ngspice and vvp exit with 0 after some errors, so their logs are read as well.
    for line in text.splitlines():
        if line.lower().startswith("error") or "VVP ERROR" in line or "FATAL" in line:
            raise SimulationError(f"{command[0]}: {line.strip()}")
    return text
