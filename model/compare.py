# ---------------------------------------------------------------------------
# compare.py   model against the loop bench's printed updates
# ---------------------------------------------------------------------------
import re

from model.blocks import ModelError
from model.logic import SEL_LAG, SEL_LEAD, SEL_MASTER, SEL_REF

SEL_BY_NAME = {"reference": SEL_REF, "master": SEL_MASTER, "lead": SEL_LEAD, "lag": SEL_LAG}

_UPDATE = re.compile(r"^(?P<run>\w+) update (?P<index>\d+): (?P<t>[-\d.]+) ns, (?:(?P<kind>window|full) )?(?P<sel>\w+), count (?P<count>\d+), "
                     r"e (?P<e>[-+]\d+), master (?P<cm>\d)/(?P<fm>\d+)(?: and (?P<cn>\d)/(?P<fn>\d+))?, "
                     r"slave (?P<cs>\d)/(?P<fs>\d+), "
                     r"lock (?P<lock>[01]), lol (?P<lol>[01])$")


# ---------------------------------------------------------------- update lines

def read_updates(text, run="settling"):
    """The update records of one run from the loop bench's output, in order. Lines with one master
    code come from the logic of one code for both segments; with two, master is the second segment's.

    A line that names the run's updates but does not parse fails, as do gaps in the numbering.
    """
    records = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(f"{run} update "):
            continue
        match = _UPDATE.match(line)
        if not match or match["run"] != run or match["sel"] not in SEL_BY_NAME:
            raise ModelError(f"unparsed update line: {line!r}")
        if int(match["index"]) != len(records) + 1:
            raise ModelError(f"update {match['index']} follows update {len(records)}")
        records.append({"t": float(match["t"]) * 1e-9, "sel": SEL_BY_NAME[match["sel"]],
                        "count": int(match["count"]), "e": int(match["e"]),
                        "master_a": (int(match["cm"]), int(match["fm"])),
                        "master": ((int(match["cn"]), int(match["fn"])) if match["cn"] is not None
                                   else (int(match["cm"]), int(match["fm"]))),
                        "slave": (int(match["cs"]), int(match["fs"])),
                        "lock": int(match["lock"]), "lol": int(match["lol"])})
    return records


# ---------------------------------------------------------------- agreement

def master_errors(records):
    return [record["e"] for record in records if record["sel"] == SEL_MASTER]


def trace_error_pct(model_errors, run_errors):
    """100 max |e_model - e_run| / |e_initial| over the run's updates, e_initial being the run's first."""
    model_errors, run_errors = list(model_errors), list(run_errors)
    if not run_errors:
        raise ModelError("the run holds no master update")
    if run_errors[0] == 0:
        raise ModelError("the run starts in lock, so its first error cannot scale the agreement")
    if len(model_errors) < len(run_errors):
        raise ModelError(f"the model made {len(model_errors)} master updates against the run's {len(run_errors)}")
    worst = max(abs(model - run) for model, run in zip(model_errors, run_errors))
    return 100.0 * worst / abs(run_errors[0])


def first_correction(model_records, transistor):
    """The model's first master update against the transistor run's: error agreement in percent of the
    transistor run's error, and whether both moved the code the same way."""
    masters = [record for record in model_records if record["sel"] == SEL_MASTER]
    if not masters:
        raise ModelError("the model made no master update")
    error = transistor.get("error")
    sign = transistor.get("sign")
    if error is None or sign is None:
        raise ModelError("the transistor run gave no first correction")
    if error == 0:
        raise ModelError("the transistor run's first error is zero")
    first = masters[0]
    model_sign = 0 if first["zone"] else -1 if first["e"] > 0 else 1
    return 100.0 * abs(first["e"] - error) / abs(error), model_sign == sign
