#!/usr/bin/env python3
"""Tables of the main job's verify checks, one row a Liberty table of ours.

The log of `scripts/run.sh --all` is read section by section (verify offgrid, verify replay and
verify kit), and a line that those commands do not print fails the summary with its line number.
The sections are joined on the table: an off-grid label such as CELL/D/rise setup names the
setup_* rise_constraint of CELL's D pin, and its hold names the hold_* fall_constraint, because a
race's hold end is written under its return edge. Verify replay runs a push-out-bound end at its
written value and one resolution step past it (less setup or less hold), and the end passes when
every side state meets the push-out criterion at the written value and, one step past, one state at
least is over the criterion or does not switch Q.
"""

import argparse
import os
import re
import subprocess
import sys
import textwrap
from decimal import Decimal, ROUND_HALF_EVEN
from fractions import Fraction

SECTIONS = ("verify-offgrid", "verify-replay", "verify-kit")
STEP_NAMES = {"verify-offgrid": "verify offgrid", "verify-replay": "verify replay", "verify-kit": "verify kit"}

REQUIRED = """\
What the log must hold, else the summary fails:
  - Each of the three sections once, opened and closed, and ending with its command's total line.
  - Every corner of one section in the other two.
  - A cell left out of a corner left out in all three sections for the same reason, with no other
    line of it at that corner.
  - Every setup or hold table that verify offgrid checks replayed by verify replay, and the
    reverse, unless the other section reports a failure of the whole cell or corner.
  - Exactly one verify kit line (its median or its failure) for each of those tables, and an
    off-grid check for every setup or hold table in verify kit, with the same exception.
  - Each push-out trial of verify replay followed by its line one resolution step past, at a
    value below the written one, each replay verdict after its trials, and each cell's own
    class median after its class.
  - The counts of the total lines equal to the lines counted.
Delay and slew tables stand in verify kit alone.
"""

NUM = r"-?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
CORNER = r"[A-Za-z0-9_.]+"
CELL = r"[A-Za-z0-9_]+"
PIN = r"[A-Za-z0-9_\[\]]+"
LAST_COLUMN = 100  # characters of the last column's border

LABEL = rf"(?P<cell>{CELL})/(?P<pin>{PIN})/(?P<edge>rise|fall)"
END_LABEL = (rf"{LABEL}(?: when (?P<when>.+?))? (?P<side>setup|hold) (?P<written>{NUM}) ps "
             rf"with (?P<ample>hold|setup) ample")
KEY = (rf"(?P<key>(?P<cell>{CELL})/(?P<pin>{PIN})/(?P<related>{PIN}|)/(?P<type>[a-z_]+)/"
       rf"(?P<table>[a-z_]+))(?: when (?P<when>.+?))?")
LEFT_OUT = re.compile(rf"^(?P<corner>{CORNER}): (?P<cell>{CELL}) is left out of this corner by the "
                      rf"configuration: (?P<reason>.+)$")
FAIL_LINE = re.compile(rf"^(?P<corner>{CORNER})(?: (?P<subject>.+?))?: FAIL, (?P<message>.+)$")

OFFGRID = {
    "progress": re.compile(rf"^verify offgrid: {CELL} {CORNER}: \d+ of \d+ decks done, \d+ from cache$"),
    "total": re.compile(rf"^verify offgrid: (?P<count>\d+) values compared, worst error (?P<worst>{NUM}) of "
                        rf"its bound: (?P<result>PASS|FAIL)$"),
    "nothing": re.compile(r"^verify offgrid: FAIL, nothing was compared$"),
    "value": re.compile(rf"^(?P<corner>{CORNER}) {LABEL} (?P<side>setup|hold) at \((?P<clock>{NUM}), "
                        rf"(?P<data>{NUM})\) ns, (?P<what>[a-z ]+): table (?P<table>{NUM}) ps, ngspice "
                        rf"(?P<ngspice>{NUM}) ps, error (?P<error>{NUM}) ps, bound (?P<bound>{NUM}) ps: "
                        rf"(?P<verdict>pass|FAIL)$"),
    "states": re.compile(rf"^(?P<corner>{CORNER}) {LABEL} when (?P<when>.+?): the worse of (?P<count>\d+) "
                         rf"side states: (?P<summary>.+)$"),
}

REPLAY = {
    "total": re.compile(r"^verify replay: (?P<count>\d+) pairs replayed: (?P<result>PASS|FAIL)$"),
    "nothing": re.compile(r"^verify replay: FAIL, nothing was compared$"),
    "point": re.compile(rf"^(?P<corner>{CORNER}) (?P<cell>{CELL}): replaying table point \d+,\d+ at clock "
                        rf"slew (?P<clock>{NUM}) ns and data slew (?P<data>{NUM}) ns$"),
    "pushout": re.compile(rf"^(?P<corner>{CORNER}) {END_LABEL} at \((?P<clock>{NUM}), (?P<data>{NUM})\) ns"
                          rf"(?:, side state (?P<state>\S+))?: t_ref {NUM} ps, clock-to-output {NUM} ps, "
                          rf"push-out (?P<pushout>{NUM})$"),
    "excursion": re.compile(rf"^(?P<corner>{CORNER}) {END_LABEL} at \((?P<clock>{NUM}), (?P<data>{NUM})\) ns"
                            rf"(?:, side state (?P<state>\S+))?: t_ref {NUM} ps, the trial "
                            rf"(?P<at_result>passes|fails) with excursion (?P<at>{NUM}), and at (?P<past>{NUM}) "
                            rf"ps (?P<past_result>passes|fails) with excursion (?P<past_excursion>{NUM}) "
                            rf"\(shares of the supply after the storing edge\)$"),
    "pushout_past": re.compile(rf"^(?P<corner>{CORNER}) {END_LABEL} at \((?P<clock>{NUM}), (?P<data>{NUM})\) "
                               rf"ns(?:, side state (?P<state>\S+))?: one resolution step past, at (?P<past>{NUM}) "
                               rf"ps, (?:push-out (?P<past_pushout>{NUM})|the output did not switch and settle)$"),
    "pushout_verdict": re.compile(rf"^(?P<corner>{CORNER}) {END_LABEL}: (?P<which>its|greatest) push-out "
                                  rf"(?P<pushout>{NUM}) at the written value, criterion (?P<criterion>{NUM}), and "
                                  rf"over it or not switched one resolution step past it(?P<several> in one side "
                                  rf"state at least)?: (?P<verdict>pass|FAIL)$"),
    "excursion_verdict": re.compile(rf"^(?P<corner>{CORNER}) {END_LABEL}: (?P<text>passes at the written value "
                                    rf"and fails past it|passes in every side state at the written value and "
                                    rf"fails past it in one): (?P<verdict>pass|FAIL)$"),
}

KIT = {
    "total": re.compile(r"^verify kit: (?P<result>PASS|FAIL)(?:, (?P<without>\d+) conditioned tables? compared "
                        r"with the kit's table without a condition)?(?:, (?P<other>\d+) tables? compared with "
                        r"the kit's table of another condition)?$"),
    "global_fail": re.compile(r"^verify kit: FAIL, (?P<message>.+)$"),
    "median": re.compile(rf"^(?P<corner>{CORNER}): {KEY} +median +(?P<median>{NUM})% of (?P<entries>\d+) "
                         rf"entries$"),
    "note": re.compile(rf"^(?P<corner>{CORNER}): {KEY}: compared with the kit's table (?P<kit>without a "
                       rf"condition|when .+)$"),
    "not_compared": re.compile(rf"^(?P<corner>{CORNER}): not compared: {KEY} \(the next release's, pending as "
                               rf"(?P<pending>\S+)\)$"),
    "class": re.compile(rf"^(?P<corner>{CORNER}): (?P<name>[a-z_ ]+?) median error (?P<median>{NUM})% of "
                        rf"(?P<entries>\d+) entries, bound (?P<bound>{NUM})%: (?P<result>PASS|FAIL|not gated "
                        rf"here \(not in verify\.kit_corners\))$"),
    "alone": re.compile(rf"^(?P<corner>{CORNER}):   (?P<cell>{CELL}) alone: (?P<name>[a-z_ ]+?) median error "
                        rf"(?P<median>{NUM})% of (?P<entries>\d+) entries(?P<over>, over the class bound "
                        rf"\(shown, not gated\))?$"),
    "over_header": re.compile(rf"^(?P<corner>{CORNER}): cells whose own class median is over its bound "
                              rf"\(the gate is the pooled class\):$"),
    "over": re.compile(rf"^(?P<corner>{CORNER}):   (?P<cell>{CELL}) (?P<name>[a-z_ ]+) (?P<median>{NUM})% "
                       rf"against (?P<bound>{NUM})%$"),
    "none_over": re.compile(rf"^(?P<corner>{CORNER}): no cell's own class median is over its bound$"),
}


class SummaryError(Exception):
    pass


def constraint_of(side, edge):
    # the race's setup is written under its leading edge, its hold under the return edge
    if side == "setup":
        return edge + "_constraint"
    return ("fall" if edge == "rise" else "rise") + "_constraint"


class Corner:
    def __init__(self, name):
        self.name = name
        self.cells = []  # in the order the log names them
        self.left_out = {}  # section -> {cell: (reason, line)}
        self.problems = []  # (section, scope, key, line number, text)
        # verify offgrid
        self.values = {}  # (cell, pin, edge, side) -> [value]
        self.states = {}  # (cell, pin, edge) -> (when, line)
        # verify replay
        self.replay_points = {}  # cell -> (clock, data)
        self.trials = {}  # end -> [match]
        self.verdicts = {}  # end -> dict
        # verify kit
        self.medians = {}  # (key, when) -> dict
        self.notes = {}  # (key, when) -> text
        self.not_compared = []  # (key, when, pending)
        self.classes = []  # dict a class, in log order
        self.alone = {}  # (cell, class) -> dict
        self.over = []  # (cell, class, median)
        self.over_listed = None
        # from the joins
        self.left_out_reasons = {}  # cell -> reason
        self.kit_of = {}  # end -> its kit key

    def see(self, cell):
        if cell not in self.cells:
            self.cells.append(cell)


class Log:
    def __init__(self, path):
        self.path = path
        self.corners = {}
        self.totals = {}  # section -> (line number, text, match)
        self.global_problems = []  # (section, line number, text)
        self.section_ends = {}  # section -> the line that closes it
        self.errors = []

    def corner(self, name):
        if name not in self.corners:
            self.corners[name] = Corner(name)
        return self.corners[name]

    def error(self, number, text):
        self.errors.append(f"{self.path}:{number}: {text}")


def split_sections(log, lines):
    """The lines of each verify section, with their line numbers."""
    found = {}
    current = None
    for number, line in enumerate(lines, 1):
        if not line.startswith("=== "):
            if current is not None:
                found[current][1].append((number, line))
            continue
        marker = line[4:]
        closing = re.fullmatch(r"(?P<name>[a-z-]+): \d+ s", marker)
        if current is not None:
            if closing and closing.group("name") == current:
                found[current][2] = number
                current = None
                continue
            log.error(number, f"'{line}' inside the {current} section, which is not closed")
            current = None
        if marker in SECTIONS:
            if marker in found:
                log.error(number, f"a second {marker} section (the first opens at line {found[marker][0]})")
                continue
            found[marker] = [number, [], None]
            current = marker
        elif closing and closing.group("name") in SECTIONS:
            log.error(number, f"'{line}' closes a section that is not open")
    if current is not None:
        log.error(found[current][0], f"the {current} section is not closed ('=== {current}: N s')")
    for name in SECTIONS:
        if name not in found:
            log.error(len(lines), f"no {name} section ('=== {name}') in the log")
    log.section_ends = {name: section[2] for name, section in found.items()}
    return {name: section[1] for name, section in found.items()}


def take_left_out(log, section, number, match):
    corner = log.corner(match["corner"])
    cell = match["cell"]
    corner.see(cell)
    held = corner.left_out.setdefault(section, {})
    if cell in held:
        log.error(number, f"{cell} is left out of {corner.name} twice in {section}")
    held[cell] = (match["reason"], number)


def take_fail(log, section, number, match, line):
    """A failure that the command reports, filed under the end, table, cell or corner it names."""
    corner = log.corner(match["corner"])
    subject = match["subject"] or ""
    message = match["message"]
    scope, key = "corner", None
    if section == "verify-replay" and (end := re.fullmatch(END_LABEL, subject)):
        scope, key = "end", (end["cell"], end["pin"], end["edge"], end["side"])
    elif (table := re.fullmatch(rf"{LABEL}(?:/\S+)?", subject)):
        scope, key = "table", (table["cell"], table["pin"], table["edge"])
    elif re.fullmatch(CELL, subject):
        scope, key = "cell", subject
    elif not subject:
        if section == "verify-kit":
            if (named := re.match(rf"(?:not compared: )?{KEY}(?:: |, and )", message)):
                scope, key = "key", (named["key"], named["when"] or "")
            elif (cell := re.match(rf"({CELL}): not in ", message)):
                scope, key = "cell", cell[1]
        elif (table := re.match(rf"{LABEL}(?:/\S+)?[ :]", message)):
            scope, key = "table", (table["cell"], table["pin"], table["edge"])
        elif (cell := re.match(rf"({CELL}) is not in ", message)):
            scope, key = "cell", cell[1]
    else:
        log.error(number, f"{STEP_NAMES[section]}: a failure of an unknown subject: {line}")
        return
    if scope == "cell":
        corner.see(key)
    elif scope in ("end", "table"):
        corner.see(key[0])
    elif scope == "key":
        corner.see(key[0].split("/")[0])
    corner.problems.append((section, scope, key, number, line))


def take_total(log, section, number, line, match):
    if section in log.totals:
        log.error(number, f"a second total line of {STEP_NAMES[section]}")
    log.totals[section] = (number, line, match)


def parse_offgrid(log, lines):
    for number, line in lines:
        if section_closed(log, "verify-offgrid", number):
            continue
        if OFFGRID["progress"].match(line):
            continue
        if (m := OFFGRID["total"].match(line)) or OFFGRID["nothing"].match(line):
            take_total(log, "verify-offgrid", number, line, m)
            continue
        if (m := OFFGRID["value"].match(line)):
            if Decimal(m["bound"]) <= 0 or Decimal(m["error"]) < 0:
                log.error(number, f"verify offgrid: a negative error or a bound that is not positive: {line}")
                continue
            corner = log.corner(m["corner"])
            corner.see(m["cell"])
            end = (m["cell"], m["pin"], m["edge"], m["side"])
            corner.values.setdefault(end, []).append({
                "line": number, "clock": m["clock"], "data": m["data"], "what": m["what"],
                "error": m["error"], "bound": m["bound"], "verdict": m["verdict"],
                "share": Fraction(m["error"]) / Fraction(m["bound"])})
            continue
        if (m := OFFGRID["states"].match(line)):
            corner = log.corner(m["corner"])
            corner.see(m["cell"])
            table = (m["cell"], m["pin"], m["edge"])
            if table in corner.states:
                log.error(number, f"verify offgrid: a second side-state line of {'/'.join(table)}")
            corner.states[table] = (m["when"], number)
            continue
        if (m := LEFT_OUT.match(line)):
            take_left_out(log, "verify-offgrid", number, m)
            continue
        if (m := FAIL_LINE.match(line)):
            take_fail(log, "verify-offgrid", number, m, line)
            continue
        log.error(number, f"verify offgrid: cannot parse: {line}")


def section_closed(log, section, number):
    # nothing may follow the command's total line
    if section in log.totals:
        log.error(number, f"{STEP_NAMES[section]}: a line after its total line")
        return True
    return False


def end_of(match):
    return (match["cell"], match["pin"], match["edge"], match["side"])


def check_ample(log, number, match, line):
    if (match["side"] == "setup") != (match["ample"] == "hold"):
        log.error(number, f"verify replay: a {match['side']} end with {match['ample']} ample: {line}")
        return False
    return True


def parse_replay(log, lines):
    waiting = None  # the push-out trial whose line one resolution step past must come next
    for number, line in lines:
        if section_closed(log, "verify-replay", number):
            continue
        if (m := REPLAY["pushout_past"].match(line)):
            take_past(log, number, m, line, waiting)
            waiting = None
            continue
        if waiting is not None:
            log.error(waiting["line"], f"verify replay: a push-out trial without its line one resolution step "
                                       f"past right after it: {waiting['text']}")
            waiting = None
        if (m := REPLAY["total"].match(line)) or REPLAY["nothing"].match(line):
            take_total(log, "verify-replay", number, line, m)
            continue
        if (m := REPLAY["point"].match(line)):
            corner = log.corner(m["corner"])
            corner.see(m["cell"])
            if m["cell"] in corner.replay_points:
                log.error(number, f"verify replay: a second replay point of {m['cell']}")
            corner.replay_points[m["cell"]] = (m["clock"], m["data"])
            continue
        matched = False
        for kind in ("pushout", "excursion"):
            if (m := REPLAY[kind].match(line)):
                matched = True
                if not check_ample(log, number, m, line):
                    break
                corner = log.corner(m["corner"])
                end = end_of(m)
                if end in corner.verdicts:
                    log.error(number, f"verify replay: a trial after the verdict of its end: {line}")
                    break
                point = corner.replay_points.get(m["cell"])
                if point is None or point != (m["clock"], m["data"]):
                    log.error(number, f"verify replay: a trial away from its cell's replay point: {line}")
                    break
                trials = corner.trials.setdefault(end, [])
                if trials and (trials[0]["kind"] != kind or trials[0]["when"] != m["when"]
                               or trials[0]["written"] != m["written"]):
                    log.error(number, f"verify replay: trials of one end that differ in kind or value: {line}")
                    break
                trial = m.groupdict()
                trial.update(kind=kind, line=number, text=line)
                if kind == "pushout":
                    trial.update(past=None, past_pushout=None)
                    waiting = trial
                trials.append(trial)
                break
        if matched:
            continue
        for kind in ("pushout_verdict", "excursion_verdict"):
            if (m := REPLAY[kind].match(line)):
                matched = True
                if check_ample(log, number, m, line):
                    take_verdict(log, number, kind, m, line)
                break
        if matched:
            continue
        if (m := LEFT_OUT.match(line)):
            take_left_out(log, "verify-replay", number, m)
            continue
        if (m := FAIL_LINE.match(line)):
            take_fail(log, "verify-replay", number, m, line)
            continue
        log.error(number, f"verify replay: cannot parse: {line}")
    if waiting is not None:
        log.error(waiting["line"], f"verify replay: a push-out trial without its line one resolution step past "
                                   f"right after it: {waiting['text']}")


PAIRED = ("corner", "cell", "pin", "edge", "when", "side", "written", "ample", "clock", "data", "state")


def take_past(log, number, m, line, trial):
    """The trial one resolution step past a push-out end, which follows the trial at its written value."""
    if trial is None or any(m[name] != trial[name] for name in PAIRED):
        log.error(number, f"verify replay: a line one resolution step past that does not follow the trial of its "
                          f"end, point and side state: {line}")
        return
    if Decimal(m["past"]) >= Decimal(m["written"]):
        log.error(number, f"verify replay: one resolution step past at {m['past']} ps, which is not below the "
                          f"written {m['written']} ps: {line}")
        trial["rejected"] = True
        return
    others = {t["past"] for t in log.corner(m["corner"]).trials[end_of(m)] if t["past"] is not None}
    if others and others != {m["past"]}:
        log.error(number, f"verify replay: one resolution step past at {m['past']} ps, unlike the other side "
                          f"states of its end: {line}")
        trial["rejected"] = True
        return
    trial.update(past=m["past"], past_pushout=m["past_pushout"])


def pushout_resolved(trials, criterion):
    """Whether the printed push-outs pass the end (every state meets the criterion at the written
    value, and one state at least does not one step past it), fail it, or leave it open (None)."""
    criterion = Decimal(criterion)

    # The log prints four places, so a push-out printed equal to the criterion may lie on either
    # side of it and decides nothing.
    def meets(pushout):
        if pushout is None:
            return False
        value = Decimal(pushout)
        return None if value == criterion else value < criterion

    at_value = [meets(t["pushout"]) for t in trials]
    past = [meets(t["past_pushout"]) for t in trials]
    if False in at_value or all(p is True for p in past):
        return False
    if all(a is True for a in at_value) and False in past:
        return True
    return None


def take_verdict(log, number, kind, m, line):
    corner = log.corner(m["corner"])
    end = end_of(m)
    if end in corner.verdicts:
        log.error(number, f"verify replay: a second verdict of {'/'.join(end[:3])} {end[3]}")
        return
    trials = corner.trials.get(end, [])
    expected = "pushout" if kind == "pushout_verdict" else "excursion"
    if not trials or trials[0]["kind"] != expected or trials[0]["when"] != m["when"] \
            or trials[0]["written"] != m["written"]:
        log.error(number, f"verify replay: a verdict without its trials: {line}")
        return
    states = [t["state"] for t in trials]
    several = len(trials) > 1
    if several != all(states) or any(states) != several or len(set(states)) != len(states):
        log.error(number, f"verify replay: the side states of the trials do not fit the verdict: {line}")
        return
    verdict = {"line": number, "kind": expected, "when": m["when"] or "", "written": m["written"],
               "verdict": m["verdict"], "trials": trials}
    if expected == "pushout":
        if (m["which"] == "greatest") != several or bool(m["several"]) != several:
            log.error(number, f"verify replay: a verdict of {'several side states' if m['several'] else 'one'} "
                              f"with '{m['which']} push-out' after {len(trials)} trials: {line}")
            return
        if any(t["past"] is None for t in trials):
            # a step-past line that was read and rejected has its own error
            if not any(t.get("rejected") for t in trials):
                log.error(number, f"verify replay: a verdict after a push-out trial without its line one "
                                  f"resolution step past: {line}")
            return
        if Decimal(m["pushout"]) != max(Decimal(t["pushout"]) for t in trials):
            log.error(number, f"verify replay: the push-out {m['pushout']} is not the greatest of its trials")
            return
        resolved = pushout_resolved(trials, m["criterion"])
        if resolved is not None and resolved != (m["verdict"] == "pass"):
            log.error(number, f"verify replay: the verdict {m['verdict']} does not follow from the push-outs of its "
                              f"trials: {line}")
            return
        verdict.update(which=m["which"], pushout=m["pushout"], criterion=m["criterion"])
    else:
        if ("every side state" in m["text"]) != several:
            log.error(number, f"verify replay: '{m['text']}' after {len(trials)} trials: {line}")
            return
        verdict["text"] = m["text"]
    corner.verdicts[end] = verdict


def parse_kit(log, lines):
    class_name = {}  # corner -> the class line last read
    for number, line in lines:
        if section_closed(log, "verify-kit", number):
            continue
        if (m := KIT["total"].match(line)):
            take_total(log, "verify-kit", number, line, m)
            continue
        if (m := KIT["global_fail"].match(line)):
            log.global_problems.append(("verify-kit", number, line))
            continue
        if (m := KIT["median"].match(line)):
            corner = log.corner(m["corner"])
            corner.see(m["cell"])
            key = (m["key"], m["when"] or "")
            if key in corner.medians:
                log.error(number, f"verify kit: a second median of {m['key']}")
            corner.medians[key] = {"line": number, "median": m["median"], "entries": m["entries"],
                                   "cell": m["cell"], "pin": m["pin"], "type": m["type"], "table": m["table"],
                                   "related": m["related"]}
            continue
        if (m := KIT["note"].match(line)):
            corner = log.corner(m["corner"])
            corner.see(m["cell"])
            corner.notes[(m["key"], m["when"] or "")] = ("compared with the kit's table " + m["kit"], number)
            continue
        if (m := KIT["not_compared"].match(line)):
            corner = log.corner(m["corner"])
            corner.see(m["cell"])
            corner.not_compared.append((m["key"], m["when"] or "", m["pending"], number))
            continue
        if (m := KIT["class"].match(line)):
            corner = log.corner(m["corner"])
            if any(c["name"] == m["name"] for c in corner.classes):
                log.error(number, f"verify kit: a second line of the class {m['name']}")
            corner.classes.append(dict(m.groupdict(), line=number))
            class_name[corner.name] = m["name"]
            continue
        if (m := KIT["alone"].match(line)):
            corner = log.corner(m["corner"])
            if class_name.get(corner.name) != m["name"]:
                log.error(number, f"verify kit: a cell's {m['name']} median away from its class line: {line}")
                continue
            corner.see(m["cell"])
            corner.alone[(m["cell"], m["name"])] = {"median": m["median"], "entries": m["entries"],
                                                    "over": bool(m["over"]), "line": number}
            continue
        if (m := KIT["over_header"].match(line)) or (m := KIT["none_over"].match(line)):
            corner = log.corner(m["corner"])
            if corner.over_listed is not None:
                log.error(number, f"verify kit: a second list of cells over their bound at {corner.name}")
            corner.over_listed = number
            class_name[corner.name] = None
            continue
        if (m := KIT["over"].match(line)):
            corner = log.corner(m["corner"])
            if corner.over_listed is None:
                log.error(number, f"verify kit: a cell over its bound before the list's heading: {line}")
                continue
            corner.over.append((m["cell"], m["name"], m["median"], number))
            continue
        if (m := LEFT_OUT.match(line)):
            take_left_out(log, "verify-kit", number, m)
            continue
        if (m := FAIL_LINE.match(line)):
            take_fail(log, "verify-kit", number, m, line)
            continue
        log.error(number, f"verify kit: cannot parse: {line}")


def excused(corner, section, cell):
    """Whether the section reports a failure of the whole cell or corner."""
    for where, scope, key, _, _ in corner.problems:
        if where == section and (scope == "corner" or (scope == "cell" and key == cell)):
            return True
    return False


def failed_ends(corner, section):
    """The ends that a failure of an end or a table in the section names."""
    ends = {}
    for where, scope, key, number, _ in corner.problems:
        if where != section:
            continue
        if scope == "end":
            ends.setdefault(key, number)
        elif scope == "table":
            for side in ("setup", "hold"):
                ends.setdefault(key + (side,), number)
    return ends


def replay_when(corner, end):
    if end in corner.verdicts:
        return corner.verdicts[end]["when"]
    for where, scope, key, _, line in corner.problems:
        if where == "verify-replay" and scope == "end" and key == end:
            return re.match(rf"{CORNER} {END_LABEL}:", line)["when"] or ""
    return None


def join(log):
    """Checks that the sections agree, and ties each end to its kit line."""
    for section in SECTIONS:
        if section not in log.totals:
            log.error(log.section_ends[section], f"{STEP_NAMES[section]} ends without its total line")
    for name, corner in log.corners.items():
        named_in = {section for section in SECTIONS
                    if section in corner.left_out or any(p[0] == section for p in corner.problems)}
        if corner.values or corner.states:
            named_in.add("verify-offgrid")
        if corner.verdicts or corner.replay_points or corner.trials:
            named_in.add("verify-replay")
        if corner.medians or corner.classes or corner.not_compared:
            named_in.add("verify-kit")
        for section in SECTIONS:
            if section not in named_in:
                log.error(log.section_ends[section], f"{name} has no line in {STEP_NAMES[section]}")
        join_left_out(log, corner)
        join_ends(log, corner)
        join_classes(log, corner)
    join_totals(log)


def join_left_out(log, corner):
    everywhere = {}
    for section in SECTIONS:
        for cell, (reason, number) in corner.left_out.get(section, {}).items():
            everywhere.setdefault(cell, {})[section] = (reason, number)
    for cell, sections in everywhere.items():
        reasons = {reason for reason, _ in sections.values()}
        first = min(number for _, number in sections.values())
        if len(sections) != len(SECTIONS):
            missing = [STEP_NAMES[s] for s in SECTIONS if s not in sections]
            log.error(first, f"{cell} is left out of {corner.name}, but not in {', '.join(missing)}")
        elif len(reasons) != 1:
            log.error(first, f"{cell} is left out of {corner.name} for different reasons in the three sections")
        corner.left_out_reasons[cell] = sorted(reasons)[0]
        used = [e for e in list(corner.values) + list(corner.verdicts) if e[0] == cell]
        used += [k for k, v in corner.medians.items() if v["cell"] == cell]
        used += [k for k in corner.replay_points if k == cell]
        if used:
            log.error(first, f"{cell} is left out of {corner.name}, yet the log has its figures there")


def join_ends(log, corner):
    checked = {end: values[0]["line"] for end, values in corner.values.items()}
    checked.update({end: n for end, n in failed_ends(corner, "verify-offgrid").items() if end not in checked})
    replayed = {end: v["line"] for end, v in corner.verdicts.items()}
    replayed.update({end: n for end, n in failed_ends(corner, "verify-replay").items() if end not in replayed})
    for end, trials in corner.trials.items():
        if end not in corner.verdicts and not excused(corner, "verify-replay", end[0]) \
                and end not in failed_ends(corner, "verify-replay"):
            log.error(trials[0]["line"], f"verify replay: trials of {'/'.join(end[:3])} {end[3]} without a verdict")
    for end, number in checked.items():
        if end not in replayed and not excused(corner, "verify-replay", end[0]):
            log.error(number, f"{corner.name} {'/'.join(end[:3])} {end[3]} is checked by verify offgrid "
                              f"but not replayed by verify replay")
    for end, number in replayed.items():
        if end not in checked and not excused(corner, "verify-offgrid", end[0]):
            log.error(number, f"{corner.name} {'/'.join(end[:3])} {end[3]} is replayed by verify replay "
                              f"but not checked by verify offgrid")

    for table, (when, number) in corner.states.items():
        for side in ("setup", "hold"):
            replayed_when = replay_when(corner, table + (side,))
            if replayed_when is not None and replayed_when != when:
                log.error(number, f"verify offgrid gives {'/'.join(table)} the condition '{when}', verify "
                                  f"replay '{replayed_when}'")

    # the kit's lines of setup and hold tables, each with the end that it holds
    kit_keys = {key: value["line"] for key, value in corner.medians.items()}
    for where, scope, key, number, _ in corner.problems:
        if where == "verify-kit" and scope == "key":
            kit_keys.setdefault(key, number)
    claimed = {}
    for end in list(checked) + [e for e in replayed if e not in checked]:
        cell, pin, edge, side = end
        when = replay_when(corner, end)
        if when is None and (cell, pin, edge) in corner.states:
            when = corner.states[(cell, pin, edge)][0]
        candidates = []
        for key, when_text in kit_keys:
            parts = key.split("/")
            if parts[0] == cell and parts[1] == pin and parts[3] in (side + "_rising", side + "_falling") \
                    and parts[4] == constraint_of(side, edge) and (when is None or when_text == when):
                candidates.append((key, when_text))
        label = f"{corner.name} {cell}/{pin}/{edge} {side}"
        if len(candidates) > 1:
            log.error(checked.get(end, replayed.get(end)), f"{label} fits {len(candidates)} verify kit lines")
        elif not candidates:
            if not excused(corner, "verify-kit", cell):
                log.error(checked.get(end, replayed.get(end)), f"{label} has no verify kit line")
        else:
            corner.kit_of[end] = candidates[0]
            claimed[candidates[0]] = end
    for key, number in kit_keys.items():
        timing_type = key[0].split("/")[3]
        constraint = timing_type.startswith("setup_") or timing_type.startswith("hold_")
        if constraint and key not in claimed and not excused(corner, "verify-offgrid", key[0].split("/")[0]):
            log.error(number, f"verify kit: {corner.name} {key[0]} is a setup or hold table that verify "
                              f"offgrid did not check")
    for key, (_, number) in corner.notes.items():
        if key not in corner.medians:
            log.error(number, f"verify kit: a note on {key[0]}, which has no median")


def join_classes(log, corner):
    flagged = {(cell, name) for (cell, name), own in corner.alone.items() if own["over"]}
    listed = set()
    for cell, name, median, number in corner.over:
        own = corner.alone.get((cell, name))
        if own is None or not own["over"] or Decimal(own["median"]) != Decimal(median):
            log.error(number, f"verify kit: {cell} {name} is listed over its bound, unlike its own median")
        listed.add((cell, name))
    if corner.classes and corner.over_listed is None:
        log.error(corner.classes[-1]["line"], f"verify kit: {corner.name} ends without its list of cells over "
                                              f"their bound")
    for cell, name in sorted(flagged - listed):
        log.error(corner.alone[(cell, name)]["line"], f"verify kit: {cell} {name} is over its bound but not listed")


def join_totals(log):
    counts = {
        "verify-offgrid": sum(len(v) for c in log.corners.values() for v in c.values.values()),
        "verify-replay": sum(len(c.verdicts) for c in log.corners.values()),
    }
    for section, count in counts.items():
        if section not in log.totals:
            continue
        number, line, match = log.totals[section]
        stated = int(match["count"]) if match else 0
        if stated != count:
            log.error(number, f"{STEP_NAMES[section]} states {stated}, but the log holds {count}")
    if "verify-kit" in log.totals:
        number, line, match = log.totals["verify-kit"]
        without = other = 0
        for corner in log.corners.values():
            for (key, when), (text, _) in corner.notes.items():
                if when and text.endswith("without a condition"):
                    without += 1
                else:
                    other += 1
        if int(match["without"] or 0) != without or int(match["other"] or 0) != other:
            log.error(number, f"verify kit states {match['without'] or 0} tables without and "
                              f"{match['other'] or 0} of another condition, but the log notes {without} and {other}")


# reStructuredText

def escaped(text):
    """Plain text with the characters of inline markup escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=$|[^A-Za-z0-9_])", r"\\_", text)


def literal(text):
    if not text or "``" in text or text != text.strip() or text.endswith("`"):
        return escaped(text)
    return f"``{text}``"


def share_text(share):
    # enough places that a share near 1 stays on its own side of 1
    for places in range(2, 12):
        step = Decimal(1).scaleb(-places)
        rounded = (Decimal(share.numerator) / Decimal(share.denominator)).quantize(step, ROUND_HALF_EVEN)
        if (rounded > 1) == (share > 1) and (rounded < 1) == (share < 1):
            return str(rounded)
    return str(rounded)


def ps_text(value):
    # the log's digits, less trailing zeros past the second place, so that no tie is rounded here
    if "e" in value.lower():
        return value
    whole, _, places = value.partition(".")
    places = places.rstrip("0")
    return f"{whole}.{places.ljust(2, '0')}"


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    # Text may run past the last column's border, so a few long notes do not widen the table.
    widths[-1] = max([len(header[-1])] + [len(row[-1]) for row in rows if len(row[-1]) <= LAST_COLUMN])
    border = "  ".join("=" * w for w in widths)
    out = [border, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), border]
    for row in rows:
        if not row[0]:
            raise SummaryError("a table row with an empty first cell")
        out.append("  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip())
    out.append(border)
    return out


def heading(text, underline):
    return [text, underline * len(text)]


def worst(values):
    """The value of the greatest error over bound. A FAIL goes ahead of a pass of the same share, and
    the first in the log ahead of a later one of both."""
    best = None
    for value in values:
        rank = (value["share"], value["verdict"] == "FAIL")
        if best is None or rank > best[0]:
            best = (rank, value)
    return best[1]


def offgrid_cells(corner, end):
    failures = [p for p in corner.problems if p[0] == "verify-offgrid" and
                ((p[1] == "end" and p[2] == end) or (p[1] == "table" and p[2] == end[:3]))]
    values = corner.values.get(end)
    if not values:
        if failures or excused(corner, "verify-offgrid", end[0]):
            return "FAIL, listed below", ""
        return "not checked", ""
    value = worst(values)
    text = f"{value['error']} of {value['bound']} ps, {share_text(value['share'])}, {value['verdict']}"
    if failures:
        text += ", and FAIL lines listed below"
    return text, f"({value['clock']}, {value['data']}), {value['what']}"


def replay_cell(corner, end):
    verdict = corner.verdicts.get(end)
    failed = end in failed_ends(corner, "verify-replay") or excused(corner, "verify-replay", end[0])
    if verdict is None:
        return "FAIL, listed below" if failed else "not replayed"
    trials = verdict["trials"]
    point = f"({trials[0]['clock']}, {trials[0]['data']}) ns"
    written = f"{ps_text(verdict['written'])} ps at {point}"
    if verdict["kind"] == "pushout":
        past = f"one step past ({ps_text(trials[0]['past'])} ps)"
        if len(trials) > 1:
            pairs = ", ".join(f"{t['state']} {t['pushout']} / {t['past_pushout'] or 'lost'}" for t in trials)
            past += f" by side state ({pairs})"
        else:
            past += f" {trials[0]['past_pushout'] or 'lost'}"
        text = (f"{written}, {verdict['which']} push-out {verdict['pushout']}, {past}, criterion "
                f"{verdict['criterion']}, {verdict['verdict']}")
    else:
        def excursions(t):
            return (f"{t['at_result']} with {t['at']}, {t['past_result']} with {t['past_excursion']} at "
                    f"{ps_text(t['past'])} ps")
        if len(trials) > 1:
            detail = "excursions " + "; ".join(f"{t['state']} {excursions(t)}" for t in trials)
        else:
            detail = "excursion " + excursions(trials[0])
        text = f"{written}, {verdict['text']} ({detail}), {verdict['verdict']}"
    if failed:
        text += ", and FAIL lines listed below"
    return text


def kit_cell(corner, key):
    failures = [p for p in corner.problems if p[0] == "verify-kit" and p[1] == "key" and p[2] == key]
    median = corner.medians.get(key)
    if median is None:
        return "FAIL, listed below"
    text = f"{median['median']}% of {median['entries']}"
    return text + (", and FAIL lines listed below" if failures else "")


def corner_rows(corner):
    rows = []
    ends_of_key = {key: end for end, key in corner.kit_of.items()}
    for cell in corner.cells:
        if cell in corner.left_out_reasons:
            rows.append([escaped(cell), "left out of this corner by the configuration", "", "", "", "", "",
                         escaped(corner.left_out_reasons[cell])])
            continue
        keys = [k for k, v in corner.medians.items() if v["cell"] == cell]
        keys += [p[2] for p in corner.problems if p[0] == "verify-kit" and p[1] == "key"
                 and p[2][0].split("/")[0] == cell and p[2] not in keys]
        # verify kit's own order, by name
        keys.sort(key=lambda k: k[0] + (f" when {k[1]}" if k[1] else ""))
        seen_ends = set()
        for key in keys:
            name = key[0].split("/", 1)[1] + (f" when {key[1]}" if key[1] else "")
            end = ends_of_key.get(key)
            note = corner.notes.get(key, ("", 0))[0]
            if end is None:
                rows.append([escaped(cell), literal(name), "", kit_cell(corner, key), "not checked", "", "not checked",
                             escaped(note)])
                continue
            seen_ends.add(end)
            offgrid, point = offgrid_cells(corner, end)
            rows.append([escaped(cell), literal(name), literal(f"{end[1]}/{end[2]} {end[3]}"), kit_cell(corner, key),
                         offgrid, point, replay_cell(corner, end), escaped(note)])
        # ends that no kit line holds, after a failure of the kit's comparison
        ends = [e for e in list(corner.values) + list(corner.verdicts) if e[0] == cell and e not in seen_ends]
        for end in dict.fromkeys(ends):
            offgrid, point = offgrid_cells(corner, end)
            rows.append([escaped(cell), "", literal(f"{end[1]}/{end[2]} {end[3]}"), "FAIL, listed below", offgrid,
                         point, replay_cell(corner, end), ""])
        for key, when, pending, _ in corner.not_compared:
            if key.split("/")[0] == cell:
                name = key.split("/", 1)[1] + (f" when {when}" if when else "")
                rows.append([escaped(cell), literal(name), "", "not compared", "", "", "",
                             escaped(f"the next release's, pending as {pending}")])
    return rows


def class_rows(corner):
    cells = [c for c in corner.cells if any(k[0] == c for k in corner.alone)]
    header = ["class", "bound", "pooled", "result"] + [escaped(cell) for cell in cells]
    rows = []
    for c in corner.classes:
        row = [escaped(c["name"]), f"{c['bound']}%", f"{c['median']}% of {c['entries']}", escaped(c["result"])]
        for cell in cells:
            own = corner.alone.get((cell, c["name"]))
            if own is None:
                row.append("")
            else:
                text = f"{own['median']}%"
                row.append(f"**{text}**" if own["over"] else text)
        rows.append(row)
    return header, rows


def render(log, command, commit):
    out = [f".. Generated by scripts/summarize_main_job.py from {log.path}.", ""]
    out += heading("Main job by table", "-")
    out += ["", f"From ``{command}`` at commit ``{commit}``. Each check ended with:", ""]
    out += simple_table(["check", "total line"],
                        [[STEP_NAMES[s], literal(log.totals[s][1])] for s in SECTIONS])
    if log.global_problems:
        out += ["", "The log reports these failures of no corner:", ""]
        out += [f"- {STEP_NAMES[s]}, line {n}: {literal(text)}" for s, n, text in log.global_problems]
    out += [""] + textwrap.wrap(
        "Each row is one table of ours at a corner. The kit median is that of the table against the "
        "kit's. The off-grid column gives the worst of the table's held-out points, as its error "
        "against its bound in ps, the share of the bound and the verdict, at the point of clock and data "
        "slew in ns that follows. Of equal shares, a FAIL is taken first and then the first in the log. "
        "The replay column gives the written value at the cell's replay point and its verdict. A "
        "push-out-bound end is replayed at the written value and one resolution step past it (less setup "
        "or less hold). It passes when Q switches with a push-out at most the criterion at the written "
        "value in every side state, and one step past it the push-out is over the criterion, or Q does "
        "not switch and settle (given as lost), in one state at least. The column gives the push-out at "
        "the written value, the greatest over the side states, and for several side states each state's "
        "push-out at the written value and one step past (as 0.0995 / 0.1040). The class table gives the "
        "median of each arc class pooled over the corner's library and each cell's own, with **bold** "
        "over the class bound, which is shown and not gated.",
        width=100) + [""]
    for corner in log.corners.values():
        out += heading(corner.name, "~")
        out += [""]
        out += simple_table(["cell", "table", "end", "kit median", "off-grid worst", "at (ns)", "replay", "note"],
                            corner_rows(corner))
        header, rows = class_rows(corner)
        if rows:
            out += [""] + simple_table(header, rows)
        problems = sorted(corner.problems, key=lambda p: p[3])
        if problems:
            out += ["", "The log reports these failures at this corner:", ""]
            out += [f"- {STEP_NAMES[p[0]]}, line {p[3]}: {literal(p[4])}" for p in problems]
        out += [""]
    return "\n".join(out).rstrip("\n") + "\n"


def summarize(path, command, commit):
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="strict") as f:
        lines = f.read().splitlines()
    if not any(line.strip() for line in lines):
        raise SummaryError(f"{path}: the log is empty")
    log = Log(path)
    sections = split_sections(log, lines)
    if "verify-offgrid" in sections:
        parse_offgrid(log, sections["verify-offgrid"])
    if "verify-replay" in sections:
        parse_replay(log, sections["verify-replay"])
    if "verify-kit" in sections:
        parse_kit(log, sections["verify-kit"])
    if not log.errors:
        join(log)
    if log.errors:
        raise SummaryError("\n".join(log.errors))
    return render(log, command, commit)


def run_cases(folder):
    """Each case folder holds main_job.txt, an edited excerpt of a log, and expect: pass or fail, then
    each text that the output must hold."""
    cases = sorted(d for d in os.listdir(folder) if os.path.isdir(os.path.join(folder, d)))
    if not cases:
        print(f"summarize_main_job: no cases in {folder}", file=sys.stderr)
        return 1
    failed = 0
    for name in cases:
        case = os.path.join(folder, name)
        with open(os.path.join(case, "expect"), encoding="utf-8") as f:
            expect = [line for line in f.read().splitlines() if line]
        if not expect or expect[0] not in ("pass", "fail") or len(expect) < 2:
            print(f"case {name}: expect must give pass or fail and then a text to find")
            failed += 1
            continue
        result = subprocess.run([sys.executable, os.path.abspath(__file__), os.path.join(case, "main_job.txt"),
                                 "--command", "bash scripts/run.sh --all", "--commit", "0000000"],
                                capture_output=True, text=True)
        outcome = "pass" if result.returncode == 0 else "fail"
        output = result.stdout + result.stderr
        missing = [text for text in expect[1:] if text not in output]
        if outcome != expect[0] or missing or (outcome == "fail" and result.returncode != 1):
            print(f"case {name}: FAIL, expected {expect[0]}, got {outcome} (exit {result.returncode})"
                  + "".join(f"\n  not in the output: {text}" for text in missing) + "\n" + output)
            failed += 1
        else:
            print(f"case {name}: {outcome} as expected")
    print(f"{len(cases) - failed} of {len(cases)} cases as expected")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Summarize the verify checks of a main job's log as "
                                                 "reStructuredText tables.", epilog=REQUIRED,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("log", nargs="?", help="the log of bash scripts/run.sh --all")
    parser.add_argument("--command", help="the command that made the log, printed as given")
    parser.add_argument("--commit", help="the commit that the log's run was built at, printed as given")
    parser.add_argument("--cases", metavar="FOLDER", help="run the test cases in FOLDER instead")
    args = parser.parse_args()
    if args.cases:
        return run_cases(args.cases)
    if not args.log or not args.command or not args.commit:
        parser.error("a log, --command and --commit are needed")
    try:
        sys.stdout.write(summarize(args.log, args.command, args.commit))
    except (SummaryError, UnicodeDecodeError, OSError) as e:
        print(f"summarize_main_job: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
