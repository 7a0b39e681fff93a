import numpy as np


class DataError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A vector named twice in a row is complex (real and imaginary columns)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        float(header[0])
        raise DataError(f"{path}: no header line (set wr_vecnames and wr_singlescale)")
    except ValueError:
        pass

    try:
        values = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise DataError(f"{path}: unparsed number: {error}") from error
    if any(len(row) != len(header) for row in rows):
        raise DataError(f"{path}: a row has not {len(header)} columns")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: a value is not finite")

    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            table[name] = values[:, column]
            column += 1
    return table


def column(table, name, path=""):
    if name not in table:
        raise DataError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[name]


def single(table, name, path=""):
    values = column(table, name, path)
    if len(values) != 1:
        raise DataError(f"{path}: {name} has {len(values)} points, expected one")
    value = values[0]
    if isinstance(value, complex) or np.iscomplexobj(value):
        return complex(value)
    return float(value)



def value_at(grid, values, frequency, path=""):
    """The value at one of a sweep's frequencies; any other frequency is an error."""
    found = np.nonzero(np.isclose(grid, frequency, rtol=1e-9))[0]
    if len(found) != 1:
        where = f"{path}: " if path else ""
        raise DataError(f"{where}{frequency:g} Hz is not one of the run's frequencies ({', '.join(f'{f:g}' for f in grid)})")
    return values[found[0]]
