"""doc/select_driver_study.rst from the study's kept results."""

import json
import math
import shutil
from datetime import datetime, timezone
from pathlib import Path

from layout import template
from ogee import select_driver as study
from ogee.cells import ROOT
from ogee.sizing_report import _commit, _reflow, _simple

REPORT = ROOT / "doc" / "select_driver_study.rst"
RUNS = ROOT / "doc" / "select_driver_study_run.json"

SIZE_NAMES = {
    "stacked": ("enable_pmos", "enable_nmos", "data_pmos", "data_nmos", "output_pmos", "output_nmos"),
    "split": ("enable_pmos", "enable_nmos", "nand_pmos", "nand_nmos", "nor_pmos", "nor_nmos", "output_pmos",
              "output_nmos"),
    "mux2": ("inverter_pmos", "inverter_nmos", "select_pmos", "select_nmos", "data_pmos", "data_nmos",
             "output_pmos", "output_nmos"),
}
COMPARISON, LAST = (study.load_name(load) for load in study.LOADS)
# the loads as prose gives them
SPOKEN = {COMPARISON: "46.8 fF", LAST: "129.6 fF"}


def keep(results=study.RESULTS):
    """Copies the build's results into doc/, with the day they were written and the commit they are kept at."""
    source = Path(results)
    if not source.is_file():
        raise study.StudyError(f"{source}: missing (run ogee select-driver run)")
    study.read(source)
    when = datetime.fromtimestamp(source.stat().st_mtime, timezone.utc)
    shutil.copyfile(source, study.KEPT)
    RUNS.write_text(json.dumps({"date": f"{when.day} {when:%B %Y}", "kept_at": _commit()}, indent=1) + "\n")


def _run(path=RUNS):
    try:
        data = json.loads(Path(path).read_text())
        return f"{data['date']}, kept at {data['kept_at']}"
    except FileNotFoundError:
        raise study.StudyError(f"{path}: missing (ogee select-driver report writes it)") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise study.StudyError(f"{path}: garbled ({error!r})") from None


def _widths(candidate):
    sizes = candidate.sizes
    pairs = [f"{getattr(sizes, first):.2f}/{getattr(sizes, second):.2f}"
             for first, second in zip(SIZE_NAMES[candidate.form][::2], SIZE_NAMES[candidate.form][1::2])]
    return " ".join(pairs)


def _ratio(candidate, corner, load):
    return f"{candidate.figure(f'{corner}_{load}_data_ratio'):.3f}"


def _status(candidate, chosen, reasons):
    if candidate is chosen:
        return "picked"
    if candidate.drawable:
        return "not drawable"
    return "; ".join(reasons[candidate.name]) or "eligible, slower"


def _family(candidates, kit, family):
    """Tables and the choice of one family."""
    members = [candidate for candidate in candidates if candidate.family == family]
    measured = [candidate for candidate in members if not candidate.drawable]
    chosen, reasons = study.pick(candidates, family)
    cell = study.FAMILIES[family].cell
    kit_name = study.FAMILIES[family].kit
    kit_figures = kit.get(kit_name, {})
    number = {candidate.name: str(index + 1) for index, candidate in enumerate(members)}
    lines = []

    lines += _simple(["#", "form", "widths, um", "sites", "box, um", "drawn as"],
                     [[number[candidate.name], candidate.form, _widths(candidate),
                       str(candidate.width_sites) if not candidate.drawable else "-",
                       f"{candidate.width_um:.2f}" if not candidate.drawable else "-", candidate.why]
                      for candidate in members])
    refused = [candidate for candidate in members if candidate.drawable]
    for candidate in refused:
        lines += [f"* {number[candidate.name]} is not drawn: {candidate.drawable}"]
    if refused:
        lines.append("")

    data_pins = [pin for pin in study.FAMILIES[family].inputs if pin not in ("TE_B", "S")]
    other = "TE_B" if family == "driver" else "S"
    first = measured[0] if measured else None
    rows = []

    def slower(candidate, pins, role):
        return max(candidate.figure(f"typ_{COMPARISON}_{pin}_{edge}_{role}_ps") for pin in pins
                   for edge in ("rise", "fall"))

    for candidate in measured:
        delays = [f"{max(candidate.figure(f'typ_{COMPARISON}_{pin}_{edge}_ours_ps') for pin in data_pins):.1f}"
                  for edge in ("rise", "fall")]
        rows.append([number[candidate.name], *delays,
                     *[_ratio(candidate, corner, load) for load in (COMPARISON, LAST) for corner in study.CORNERS],
                     f"{slower(candidate, [other], 'ours'):.1f}",
                     *[f"{candidate.figure(f'{corner}_{COMPARISON}_recorded_ratio'):.3f}" for corner in study.CORNERS]])
    if first is not None:
        rows.append([kit_name, *[f"{max(first.figure(f'typ_{COMPARISON}_{pin}_{edge}_kit_ps') for pin in data_pins):.1f}"
                                 for edge in ("rise", "fall")], *["1"] * 4, f"{slower(first, [other], 'kit'):.1f}",
                     "1", "1"])
    lines += [f"Driven delays. The first two columns are the slower of {' and '.join(data_pins)} to the output at "
              f"typ and {SPOKEN[COMPARISON]}, in ps, by output edge. The ratios are ours over the kit cell's on the same "
              f"decks, the worst over the data arcs at each corner and load. The last three columns give the "
              f"slower {other} arc at typ in ps and the worst {other} ratios, which are recorded and carry no bound.",
              ""]
    lines += _simple(["#", "rise ps", "fall ps", f"typ {COMPARISON}", f"slow {COMPARISON}", f"typ {LAST}",
                      f"slow {LAST}", f"{other} ps", f"{other} typ", f"{other} slow"], rows)

    rows = []
    for candidate in measured:
        row = [number[candidate.name]]
        row += [f"{candidate.figure(f'typ_{pin}_cap_ratio'):.3f}" for pin in study.FAMILIES[family].inputs]
        if family == "driver":
            row.append(f"{candidate.figure('typ_Z_off_ff'):.2f}")
        row += [f"{candidate.figure(f'{corner}_leakage_mean_nw'):.3g}" for corner in study.CORNERS]
        pin = study.FAMILIES[family].inputs[0]
        row += [f"{candidate.figure(f'typ_{pin}_energy_{edge}_fj'):.1f}" for edge in ("rise", "fall")]
        if family == "driver":
            row.append(f"{max(candidate.figure(f'{point}_conduction_share') for point in study.CONDUCTION_POINTS) * 100:.3f}")
        rows.append(row)
    if first is not None and kit_figures:
        row = [kit_name]
        row += [f"{first.figure(f'typ_{pin}_kit_ff'):.2f} fF" for pin in study.FAMILIES[family].inputs]
        if family == "driver":
            row.append(f"{kit_figures['typ_Z_off_ff']:.2f}")
        row += [f"{kit_figures[f'{corner}_leakage_mean_nw']:.3g}" for corner in study.CORNERS]
        pin = study.FAMILIES[family].inputs[0]
        row += [f"{kit_figures[f'typ_{pin}_energy_{edge}_fj']:.1f}" for edge in ("rise", "fall")]
        if family == "driver":
            row.append("")
        rows.append(row)
    header = ["#", *[f"{pin} cap" for pin in study.FAMILIES[family].inputs]]
    if family == "driver":
        header.append("Z off fF")
    header += ["leak typ nW", "leak slow nW", "energy rise fJ", "energy fall fJ"]
    if family == "driver":
        header.append("conduction %")
    text = (f"Pins and power. Each input's capacitance is given over the kit pin's (the kit row gives its own "
            f"in fF), all at typ. Leakage is the mean over the input states, and the energy is the internal "
            f"energy of an edge on {study.FAMILIES[family].inputs[0]} at 96.6 ps and 46.8 fF, from the "
            f"characterisation engine.")
    if family == "driver":
        text += (f" Z's capacitance is taken with the driver off. The last column is the largest current that "
                 f"an output device carries where it must be off, in a settled state with Z held at "
                 f"mid-supply, as a share of the enabled output current, over "
                 f"{', '.join(study.CONDUCTION_POINTS)}; the limit is {study.CONDUCTION_SHARE * 100:g}%.")
    lines += [text, ""]
    lines += _simple(header, rows)

    widest = study.width_limit(family)
    conditions = [f"its driven data ratio is below {study.RATIO_LIMIT:g} at typ and at slow at {SPOKEN[COMPARISON]}",
                  f"every input pin's capacitance is within {study.CAP_LIMIT:g} times the kit pin's",
                  f"its layout's bounding box is within the {study.FAMILIES[family].width_row} row's {widest:g} um"]
    if family == "driver":
        conditions.append("no output device conducts where it must be off")
    lines += [f"A candidate may be picked when {', '.join(conditions[:-1])} and {conditions[-1]}. Of those, the pick "
              "has the smallest ratio at the worse corner. The bounding box, as signoff measures a cell's width, "
              f"includes the NWell {template.NWELL_OVERHANG:g} um past each side, so the row allows "
              f"{math.floor((widest - 2 * template.NWELL_OVERHANG) / template.SITE_WIDTH + 1e-9)} sites, where "
              f"the kit cell has {study.FAMILIES[family].sites}.", ""]
    lines += [f"* {number[candidate.name]}: {_status(candidate, chosen, reasons)}" for candidate in members]
    lines.append("")
    if chosen is None:
        lines += [f"No candidate may be picked, so {cell} keeps today's widths and stands in signoff/pending.", ""]
    else:
        lines += [f"{cell} becomes candidate {number[chosen.name]} ({chosen.form}, {_widths(chosen)} um), whose "
                  f"worse driven data ratio is {study.speed(chosen):.3f} at {SPOKEN[COMPARISON]}.", ""]
    split = [candidate for candidate in measured if candidate.form == "split"]
    if split:
        caps = [candidate.figure(f"{corner}_A_cap_ratio") for candidate in split for corner in study.CORNERS]
        best = {load: min(max(candidate.figure(f"{corner}_{load}_data_ratio") for corner in study.CORNERS)
                          for candidate in split) for load in (COMPARISON, LAST)}
        lines += [f"The split candidates' A pins, each on two devices of the NAND and two of the NOR, are "
                  f"{min(caps):.2f} to {max(caps):.2f} times the kit's. Their best worse-corner ratios are "
                  f"{best[COMPARISON]:.3f} at {SPOKEN[COMPARISON]} and {best[LAST]:.3f} at {SPOKEN[LAST]}, so the "
                  "split output stage pays off only on the heavier load.", ""]
    return lines


def write(out=REPORT, results=study.KEPT, runs=RUNS):
    candidates, kit = study.read(results)
    lines = [
        ".. Generated by ogee select-driver report from doc/select_driver_study.json; rerun it instead of editing.",
        "",
        "Bus driver and select against the kit",
        "=====================================",
        "",
        "The divider's selects and bus drivers must be faster than sg13g2_mux2_2 and sg13g2_ebufn_4 on the",
        "arcs that carry its signals, so each family needs a reason to be faster than the kit's circuit.",
        "sg13g2_ebufn_4 stacks the enable device with the data device in both halves of its output stage.",
        "The split driver drives its output PMOS alone from a NAND of A and the enable, and its output NMOS",
        "alone from a NOR of A and TE_B, so each output device needs half the width for the same drive. It",
        "pays with four more devices and a gate on the TE_B path. For the select the reason is the first",
        "stage: sg13g2_mux2_2 uses 1.0 um PMOS and 0.74 um NMOS in its two clocked inverters, and a first",
        "stage as wide as the kit's can only tie with it.",
        "",
        "Every candidate is drawn by the cell's own generator under a name of its own, passes signoff's drc",
        "and lvs, and is extracted by `signoff extract`. The versus_kit bench's decks then run it beside",
        "its kit cell, each input driven by a kit sg13g2_buf_2 from a 96.6 ps ramp, at typ and slow and at",
        f"{SPOKEN[COMPARISON]} and {SPOKEN[LAST]}. `ogee select-driver run` measures the candidates and `ogee select-driver",
        "report` keeps the results in doc/ and writes this page.",
        "",
        f"Study run of {_run(runs)}.",
        "",
        "Bus driver",
        "----------",
        "",
        "Widths are given in pairs of PMOS and NMOS, in um over all fingers. A stacked candidate lists the",
        "TE_B inverter, the A inverter and each of the two series output devices. A split candidate lists",
        "the TE_B inverter, each device of the NAND, each device of the NOR and the output devices.",
        "",
        *_family(candidates, kit, "driver"),
        "Select",
        "------",
        "",
        "Widths are given in pairs of PMOS and NMOS, in um: the S inverter, the S and SB devices of the",
        "clocked inverters, the A0 and A1 devices, and the output inverter over both fingers.",
        "",
        *_family(candidates, kit, "select"),
    ]
    Path(out).write_text("\n".join(_reflow(lines)).rstrip() + "\n")
    return out
