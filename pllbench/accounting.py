# ------------------------------------------------------------------------------
# accounting.py: every device of the named cells, counted or bounded
# ------------------------------------------------------------------------------

import math

from .netlists import device_terminals

LEFT_OUT_SHARE = 0.1           # of the total jitter power


class AccountingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Groups by device name
# ------------------------------------------------------------------------------

def group_of(device, table):
    """Group of a device in a table {group: (pattern, ...)}, or None.

    A pattern NAME* takes every device whose name starts with NAME, and NAME
    alone takes that device. An exact name wins over a prefix and a longer
    prefix over a shorter one; two groups that claim a device equally raise.
    """
    name = device.upper()
    best, rank = [], None
    for group, patterns in table.items():
        for pattern in patterns:
            pattern = pattern.upper()
            if pattern.endswith("*"):
                found = (0, len(pattern) - 1) if name.startswith(pattern[:-1]) else None
            else:
                found = (1, len(pattern)) if name == pattern else None
            if found is None:
                continue
            if rank is None or found > rank:
                best, rank = [group], found
            elif found == rank and group not in best:
                best.append(group)
    if len(best) > 1:
        raise AccountingError(f"{device} is claimed by the groups {', '.join(best)}")
    return best[0] if best else None


def grouped(devices, table, cell):
    """{group: [device]} in table order; a device that no group claims raises, so none goes uncounted."""
    found = {group: [] for group in table}
    unknown = []
    for device in devices:
        group = group_of(device, table)
        if group is None:
            unknown.append(device)
        else:
            found[group].append(device)
    if unknown:
        raise AccountingError(f"{cell}: no group of the noise bench takes {', '.join(unknown)}; "
                              f"add them to its table of groups")
    return found


# ------------------------------------------------------------------------------
# Ledger
# ------------------------------------------------------------------------------

class Ledger:
    """Devices of the named cells, each counted in one source or left out with a bound.

    Every figure is a jitter variance at the output in s^2 over the band: what
    the device adds when counted, the most that it can add when left out.
    """

    def __init__(self, cells, named):
        self.expected = {cell: list(device_terminals(cells, cell)) for cell in named}
        self.entries = {}

    def add(self, cell, device, source, variance, counted=True):
        if cell not in self.expected:
            raise AccountingError(f"{cell} is not a cell that the bench names")
        if device not in self.expected[cell]:
            raise AccountingError(f"{cell} has no device {device}")
        if (cell, device) in self.entries:
            raise AccountingError(f"{device} of {cell} is entered twice")
        if not variance >= 0 or not math.isfinite(variance):
            raise AccountingError(f"{device} of {cell}: {variance!r} is not a variance")
        self.entries[(cell, device)] = (source, float(variance), counted)

    def leave_out(self, cell, device, source, bound):
        self.add(cell, device, source, bound, counted=False)

    def missing(self):
        return [(cell, device) for cell, devices in self.expected.items() for device in devices
                if (cell, device) not in self.entries]

    def cells(self):
        """[(cell, devices, counted, left out, bound variance)] in the order named."""
        rows = []
        for cell, devices in self.expected.items():
            entries = [self.entries[(cell, device)] for device in devices if (cell, device) in self.entries]
            counted = sum(1 for entry in entries if entry[2])
            bound = sum(entry[1] for entry in entries if not entry[2])
            rows.append((cell, len(devices), counted, len(entries) - counted, bound))
        return rows

    def bound(self):
        return sum(variance for _, variance, counted in self.entries.values() if not counted)

    def largest(self, count=10, counted=True):
        """The largest entries [(variance, cell, device, source)], counted or left out."""
        rows = [(variance, cell, device, source) for (cell, device), (source, variance, kind)
                in self.entries.items() if kind == counted]
        return sorted(rows, reverse=True)[:count]

    def check(self, total, share=LEFT_OUT_SHARE):
        """Raise when a device is missing or when the bounds of those left out pass share of total."""
        missing = self.missing()
        if missing:
            names = ", ".join(f"{device} ({cell})" for cell, device in missing[:12])
            more = f" and {len(missing) - 12} more" if len(missing) > 12 else ""
            raise AccountingError(f"{len(missing)} devices are neither counted nor bounded: {names}{more}")
        if not total > 0:
            raise AccountingError("the total jitter power is not positive")
        if self.bound() > share * total:
            worst = ", ".join(f"{device} ({cell}, {math.sqrt(variance) * 1e12:.3g} ps)"
                              for variance, cell, device, _ in self.largest(5, counted=False))
            raise AccountingError(f"the devices left out may add {math.sqrt(self.bound()) * 1e12:.4g} ps, more than "
                                  f"{share:g} of the total power ({math.sqrt(total) * 1e12:.4g} ps); largest: {worst}")
