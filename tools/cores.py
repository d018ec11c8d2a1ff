"""Prints how many simulations the sign-off runs side by side: the cores in this process's
affinity mask, capped by a CPU quota of its control group.

A container limited to two cores by a quota can still list every core of its host in its
affinity mask. Runs started for each listed core would then share two cores, each at a
fraction of one, and a bench's time-out would measure that sharing instead of the bench.
"""
import math
import os
import sys
from pathlib import Path

# cgroup v2 keeps "QUOTA PERIOD" in cpu.max; v1 keeps them in two files, -1 for no quota
V2_FILE = Path("/sys/fs/cgroup/cpu.max")
V1_FOLDERS = [Path("/sys/fs/cgroup/cpu"), Path("/sys/fs/cgroup/cpu,cpuacct")]


def quota_v2(text):
    """Cores that a cpu.max line allows, or None for no quota."""
    fields = text.split()
    if len(fields) != 2:
        raise ValueError(f"cpu.max: expected 'QUOTA PERIOD', read {text!r}")
    quota, period = fields
    if quota == "max":
        int(period)
        return None
    return _ratio(int(quota), int(period), text)


def quota_v1(quota_text, period_text):
    """Cores that cpu.cfs_quota_us and cpu.cfs_period_us allow, or None for no quota."""
    quota, period = int(quota_text.strip()), int(period_text.strip())
    if quota == -1:
        return None
    return _ratio(quota, period, f"{quota_text.strip()} / {period_text.strip()}")


def _ratio(quota, period, text):
    if quota <= 0 or period <= 0:
        raise ValueError(f"CPU quota: not a positive quota and period: {text!r}")
    return quota / period


def usable(affinity, quota):
    """Whole cores to use: the affinity mask, capped by the quota rounded up, at least one."""
    if affinity < 1:
        raise ValueError(f"affinity mask lists {affinity} cores")
    if quota is None:
        return affinity
    return max(1, min(affinity, math.ceil(quota - 1e-9)))


def read_quota():
    if V2_FILE.is_file():
        return quota_v2(V2_FILE.read_text())
    for folder in V1_FOLDERS:
        quota, period = folder / "cpu.cfs_quota_us", folder / "cpu.cfs_period_us"
        if quota.is_file() and period.is_file():
            return quota_v1(quota.read_text(), period.read_text())
    return None


def main():
    try:
        print(usable(len(os.sched_getaffinity(0)), read_quota()))
    except (OSError, ValueError) as error:
        print(f"cores: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
