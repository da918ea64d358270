"""Per-device shares of a .noise run's integrated output noise, from its `print all` lines."""

import os
import re
import sys

TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^onoise_total[._](?:m\.|r\.)?(\S+?)\s*=\s*(\S+)\s*$")
# component entries of a device, which its own total already holds
PART = re.compile(r"\.(?:1overf|id|ig[bsd]|rb(?:db|pb|pd|ps|sb)|r[dsg]|thermal|flicker)$|_(?:1overf|thermal)$")
MODEL = re.compile(r"\.msky130_fd_pr__\w+$")

# device groups for the summary
GROUPS = (
    ("tail reference chain", re.compile(r"^xbias\.(xref|xt1|xmode1)|^xdut\.xd1tail")),
    ("bias, other", re.compile(r"^xbias\.")),
    ("input pair", re.compile(r"^xdut\.xin[pn]$")),
    ("tail", re.compile(r"^xdut\.xtail$")),
    ("first-stage loads", re.compile(r"^xdut\.xld")),
    ("second stage", re.compile(r"^xdut\.x(cs|pf|pc)[pn]$")),
    ("cmfb gate resistors", re.compile(r"^xdut\.xrb[12]")),
    ("ota, other", re.compile(r"^xdut\.")),
)


class SummaryError(ValueError):
    pass


def device_name(raw):
    """Instance path of one summary entry: the kit's inner model and resistor body dropped."""
    name = MODEL.sub("", raw)
    return re.sub(r"\.x0\.r(body|head)$", "", name)


def shares(lines):
    """Total output noise (V^2) and each device's power, V^2, from the log lines."""
    total = None
    powers = {}
    for line in lines:
        line = line.strip()
        match = TOTAL.match(line)
        if match:
            total = float(match.group(1)) ** 2
            continue
        match = DEVICE.match(line)
        if not match or PART.search(match.group(1)):
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SummaryError(f"unreadable noise entry: {line}") from error
        name = device_name(match.group(1))
        powers[name] = powers.get(name, 0.0) + value ** 2
    if total is None or total <= 0:
        raise SummaryError("no integrated output noise in the log")
    if not powers:
        raise SummaryError("no per-device entries in the log")
    return total, powers


def grouped(powers):
    """Power of each device group, in GROUPS order, with 'other' for the rest."""
    sums = {name: 0.0 for name, _ in GROUPS}
    sums["other"] = 0.0
    for device, power in powers.items():
        for name, pattern in GROUPS:
            if pattern.search(device):
                sums[name] += power
                break
        else:
            sums["other"] += power
    return sums


def report(total, powers, top=12):
    lines = [f"noise_total_v2 = {total:.4g}"]
    accounted = sum(powers.values())
    if abs(accounted - total) > 0.02 * total:
        raise SummaryError(f"device shares add to {accounted:.4g} V^2 against a total of {total:.4g} V^2")
    lines.append(f"devices listed: {100 * accounted / total:.1f}% of the total")
    for name, power in grouped(powers).items():
        lines.append(f"group {name}: {power:.4g} V^2, {100 * power / total:.1f}%")
    for device, power in sorted(powers.items(), key=lambda item: -item[1])[:top]:
        lines.append(f"device {device}: {power:.4g} V^2, {100 * power / total:.1f}%")
    return lines


def main(paths):
    if not paths:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("usage: python3 -m quivra.noise_summary LOG ... (or SIGNOFF_DIR set)")
        paths = [os.path.join(folder, "run.log")]
    for path in paths:
        try:
            with open(path, errors="replace") as handle:
                total, powers = shares(handle)
            print(path)
            print("\n".join(report(total, powers)))
        except (OSError, SummaryError) as error:
            raise SystemExit(f"{path}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
