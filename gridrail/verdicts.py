# ------------------------------------------------------------------
# verdicts.py : a PASS or FAIL line for each checked item
# ------------------------------------------------------------------

from gridrail.errors import GridrailError


def check_each(items: dict, noun: str) -> list[str]:
    """Run the check of every item, labelled by its key, print a PASS or
    FAIL line each, and raise naming the first failure when any failed."""
    summaries, failures = [], []
    for label, run in items.items():
        try:
            summary = run()
        except GridrailError as error:
            failures.append((label, error))
            print(f"FAIL {label}: {error}", flush=True)
            continue
        summaries.append(summary)
        print(f"PASS {summary}", flush=True)
    if failures:
        label, error = failures[0]
        raise GridrailError(f"{len(failures)} of {len(items)} {noun} failed, "
                            f"first {label}: {error}") from error
    return summaries
