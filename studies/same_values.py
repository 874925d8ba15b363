"""Compare the values of two of our libraries and print every difference.

    python studies/same_values.py FIRST.lib SECOND.lib

Comments and the run name are left aside; the exit status is 1 when anything
else differs.
"""

import sys

from vilscale.check.same import differences


def main(first, second):
    found = differences(first, second)
    for line in found:
        print(line)
    print(f"{first} against {second}: {len(found)} difference(s) outside comments and the run name")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
