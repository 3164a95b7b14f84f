import csv


def values(path):
    """(row, where, value, unit) of each line of a values.csv that signoff sim leaves."""
    with open(path, newline="") as file:
        for number, line in enumerate(csv.reader(file), 1):
            if number == 1:
                if line[:4] != ["row", "where", "value", "unit"]:
                    raise ValueError(f"{path}: line 1 is not the header row,where,value,unit")
                continue
            if len(line) != 5:
                raise ValueError(f"{path}: line {number} has {len(line)} fields, not 5")
            row, where, value, unit, _ = line
            try:
                value = float(value)
            except ValueError:
                raise ValueError(f"{path}: line {number} has the value {value!r}") from None
            yield row, where, value, unit
