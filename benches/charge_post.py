#!/usr/bin/env python3
import sys

import charge_sequence
import pump_post

DATA_FILE = "charge.dat"


def main():
    return pump_post.report(DATA_FILE, charge_sequence, "charge_post")


if __name__ == "__main__":
    sys.exit(main())
