"""The infer bench: the small-signal deck, then the transient through tap_ctrl, then the tester."""

import sys

from prism_tap import infer_post
from prism_tap.infer_post import LogError, read_log
from prism_tap.ngspice import ROOT, RunError, corner_runner

AC_DECK = ROOT / "benches" / "infer_ac.sp"
TRAN_DECK = ROOT / "benches" / "infer.sp"

# The transient grows with the pin's time constant; past this the pin is too slow for a tester.
PIN_TAU_LIMIT_NS = 10.0


def settle_ns(log):
    """The RF-on settling time that the small-signal deck asks for, checked against the pin."""
    values = read_log(log, ("pin_tau_ns", "settle_ns"))
    tau = infer_post.finite(values, "pin_tau_ns")
    settle = infer_post.finite(values, "settle_ns")
    if not 0.0 < tau <= PIN_TAU_LIMIT_NS:
        raise LogError(f"pin_tau_ns: {tau:g} ns, the pin must settle within {PIN_TAU_LIMIT_NS:g} ns")
    return settle


def main():
    try:
        runner = corner_runner()
        ac_log = runner.run("infer_ac", AC_DECK)
        tran_log = runner.run("infer_tran", TRAN_DECK, parameters={"settle_ns": settle_ns(ac_log)})
        values = read_log(ac_log + tran_log, infer_post.NAMES + ("tran_gain_db",))
    except (RunError, LogError) as error:
        print(f"infer: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {runner.cpu_s:.1f}")
    return infer_post.report(ac_log + tran_log)


if __name__ == "__main__":
    sys.exit(main())
