import sys


def report(program, errors, work):
    """Exit status of a layout command. WORK returns the line to print, and an error of ERRORS goes to stderr."""
    try:
        summary = work()
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(summary)
    return 0
