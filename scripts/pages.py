"""Pieces shared by the scripts that write pages of doc/."""
import subprocess


def simple_table(header, rows):
    widths = [max(len(str(entry[column])) for entry in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(entry):
        return "  ".join(str(value).ljust(width) for value, width in zip(entry, widths)).rstrip()

    return [rule, line(header), rule] + [line(entry) for entry in rows] + [rule, ""]


def revision(root, folders):
    # short commit and whether the folders differ from it, or None outside a work tree
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", *folders],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit, bool(changed)
