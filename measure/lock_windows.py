# ==============================================================================
# lock_windows.py     Decision statistics of the lock windows
# ==============================================================================
import pathlib

import numpy as np

COLUMNS = ["time_ns", "run", "early", "late", "count_error", "locked"]


def read_windows(path):
    """Rows of a lock-window table as an array, every value checked."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable value") from None
        if not all(np.isfinite(values)) or min(values[1:4]) < 0:
            raise ValueError(f"{path}:{number}: a run or a count below zero, or not finite")
        if values[5] not in (0.0, 1.0):
            raise ValueError(f"{path}:{number}: locked is neither 0 nor 1")
        rows.append(values)
    table = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: window times do not rise")
    return table


def locked_rows(table):
    """The windows judged while the lock pin was high."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise ValueError(f"a window table has {len(COLUMNS)} columns")
    return table[table[:, 5] == 1.0]


def window_figures(table):
    """Longest run, widest early-late balance and largest count error of the
    windows judged while the lock pin was high."""
    kept = locked_rows(table)
    if kept.shape[0] == 0:
        raise ValueError("no window was judged with lock high")
    balance = np.abs(kept[:, 2] - kept[:, 3])
    return {"windows": int(kept.shape[0]),
            "run_max": int(kept[:, 1].max()),
            "balance_max": int(balance.max()),
            "count_error_max": int(np.abs(kept[:, 4]).max())}


def worst_figures(found):
    """The worst of several window_figures results, their windows summed."""
    if not found:
        raise ValueError("no window figures to combine")
    worst = {key: max(item[key] for item in found)
             for key in ("run_max", "balance_max", "count_error_max")}
    worst["windows"] = sum(item["windows"] for item in found)
    return worst


def exceedances(table, runs, balances):
    """Windows judged with lock high whose longest run, or early-late balance,
    exceeds each limit."""
    kept = locked_rows(table)
    balance = np.abs(kept[:, 2] - kept[:, 3])
    return ({limit: int(np.sum(kept[:, 1] > limit)) for limit in runs},
            {limit: int(np.sum(balance > limit)) for limit in balances})
