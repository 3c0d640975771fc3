"""Bisection in one ngspice process: the least value of x at which a trial passes."""

from orvote.char.spice import SimError, echoed

# steps of one search, the two bracket checks and any widening included
STEP_LIMIT = 40


def search_deck(title_lines: list[str], trial: list[str], low: float, high: float,
                resolution: float = 1e-12, limit: int = STEP_LIMIT,
                reference: list[str] = (), variables: list[str] = ()) -> str:
    """A deck whose .control block finds the least passing x to within resolution.

    The trial lines read the vector x and leave ok at 1 (pass) or 0, and pass is taken to hold
    for every x above the least passing one. The bracket [low, high] is checked first and widened
    by doubling where low passes or high fails; every run, checks included, counts as a step.
    The reference lines run once before the search, for figures the trial compares against.
    Every vector that lives across runs is made before the first run, in the constant plot, so
    that clearing the runs' plots keeps it.
    """
    run = [f"  {line}" for line in trial]
    kept = ["x", "ok", "low", "high", "span", "n", "met", *variables]
    lines = [*title_lines, ".control", *(f"let {name} = 0" for name in kept), *reference,
             f"let low = {low:.6g}", f"let high = {high:.6g}", "let span = high - low"]
    # low must fail
    lines += ["let ok = 1", "while ok",
              f"  if n ge {limit}", "    let met = 1", "    break", "  end",
              "  let x = low", *run, "  echo @step $&n $&x $&ok", "  let n = n + 1",
              "  if ok", "    let high = low", "    let low = low - span", "    let span = 2 * span",
              "  end", "end"]
    # high must pass
    lines += ["let ok = 0", "while ok eq 0",
              f"  if n ge {limit}", "    let met = 1", "    break", "  end",
              "  let x = high", *run, "  echo @step $&n $&x $&ok", "  let n = n + 1",
              "  if ok eq 0", "    let low = high", "    let high = high + span", "    let span = 2 * span",
              "  end", "end"]
    # bisection
    lines += [f"while high - low gt {resolution:.6g}",
              f"  if n ge {limit}", "    let met = 1", "    break", "  end",
              "  let x = (low + high) / 2", *run, "  echo @step $&n $&x $&ok", "  let n = n + 1",
              "  if ok", "    let high = x", "  else", "    let low = x", "  end", "end",
              "echo @result $&high $&low $&n $&met", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_search(log: str, resolution: float = 1e-12) -> tuple[float, int]:
    """The least passing x and the number of steps, from a search deck's log."""
    results = echoed(log, "result")
    if len(results) != 1 or len(results[0]) != 4:
        raise SimError("the search printed no result")
    try:
        high, low, steps, met = (float(word) for word in results[0])
    except ValueError:
        raise SimError(f"search result unreadable: {' '.join(results[0])}") from None
    if met:
        raise SimError(f"the search met its limit of {int(steps)} steps at {low:.4g} to {high:.4g}")
    if high - low > resolution * 1.001:
        raise SimError(f"the search ended with a bracket of {high - low:.4g}")
    if len(echoed(log, "step")) != int(steps):
        raise SimError("the search printed another number of steps than it counted")
    return high, int(steps)
