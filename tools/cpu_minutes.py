# ══════════════════════════════════════════════════════════════════════════
# cpu_minutes.py
# CPU minutes from the shell's times
# ══════════════════════════════════════════════════════════════════════════
import re
import sys

BUDGET_MINUTES = 200


def seconds(text):
    match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", text)
    if not match:
        raise ValueError(f"not a time of the shell's times: {text!r}")
    return 60 * int(match.group(1)) + float(match.group(2))


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: cpu_minutes.py USER SYSTEM")
    try:
        minutes = sum(seconds(text) for text in arguments) / 60
    except ValueError as error:
        sys.exit(f"cpu_minutes: {error}")
    verdict = "within" if minutes <= BUDGET_MINUTES else "over"
    print(f"== CI used {minutes:.1f} CPU minutes in all, {verdict} the budget of "
          f"{BUDGET_MINUTES}")


if __name__ == "__main__":
    main(sys.argv[1:])
