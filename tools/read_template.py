#!/usr/bin/env python3
"""Reads the row template from the kit's standard cells and writes layout/template.py."""

import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import kit  # noqa: E402

# Plain combinational cells and the reference flop; the template takes the majority over these.
NAMED_CELLS = [
    "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_8",
    "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1",
    "sg13g2_mux2_2", "sg13g2_ebufn_4", "sg13g2_einvn_2", "sg13g2_dfrbpq_2",
]

OUTPUT = Path(__file__).resolve().parent.parent / "layout" / "template.py"


class TemplateError(RuntimeError):
    pass


def um(value):
    return round(value, 3)


def read_site(lef_path):
    width = height = None
    inside = False
    for line in Path(lef_path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["SITE", "CoreSite"]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            width, height = float(words[1]), float(words[3])
        elif inside and words[:1] == ["END"]:
            break
    if width is None:
        raise TemplateError(f"no SIZE for SITE CoreSite in {lef_path}")
    return width, height


def boxes(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return []
    return [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def cell_figures(layout, cell, height):
    """Template figures of one kit cell, in um, or None where a figure is absent."""
    boundary = boxes(layout, cell, "prBoundary.boundary")
    if len(boundary) != 1:
        raise TemplateError(f"{cell.name}: expected one prBoundary, found {len(boundary)}")
    width = boundary[0].width()
    full = [box for box in boxes(layout, cell, "Metal1.pin") if box.left <= 0 and box.right >= width]
    vss = [box for box in full if box.bottom < 0 < box.top]
    vdd = [box for box in full if box.bottom < height < box.top]
    nwell = boxes(layout, cell, "NWell")
    activ = boxes(layout, cell, "Activ")
    psd = boxes(layout, cell, "pSD")
    vss_tap = [box for box in activ if box.bottom < 0 < box.top and box.width() >= width]
    vdd_tap = [box for box in activ if box.bottom < height < box.top and box.width() >= width]
    psd_tap = [box for box in psd if box.bottom < 0 < box.top]
    psd_well = [box for box in psd if box.bottom > 0]
    contacts = boxes(layout, cell, "Cont")
    tap_contacts = sorted({um(box.center().x) for box in contacts
                           if abs(box.center().y) < 1e-6 or abs(box.center().y - height) < 1e-6})
    if not (vss and vdd and nwell and vss_tap and vdd_tap and psd_tap and psd_well):
        return None
    return {
        "width": um(width),
        "vss_rail": (um(vss[0].bottom), um(vss[0].top)),
        "vdd_rail": (um(vdd[0].bottom), um(vdd[0].top)),
        "nwell_bottom": um(min(box.bottom for box in nwell)),
        "nwell_top": um(max(box.top for box in nwell)),
        "nwell_overhang": um(-min(box.left for box in nwell)),
        "psd_bottom": um(min(box.bottom for box in psd_well)),
        "psd_top": um(max(box.top for box in psd_well)),
        "psd_overhang": um(-min(box.left for box in psd_well)),
        "psd_tap": (um(psd_tap[0].bottom), um(psd_tap[0].top)),
        "vss_tap": (um(vss_tap[0].bottom), um(vss_tap[0].top)),
        "vdd_tap": (um(vdd_tap[0].bottom), um(vdd_tap[0].top)),
        "tap_contacts": tap_contacts,
    }


def majority(values, what):
    counts = Counter(values)
    (value, count), = counts.most_common(1)
    if count * 2 <= len(values):
        raise TemplateError(f"no majority for {what} over the named cells: {dict(counts)}")
    return value


def read_template(gds_path, lef_path, named=NAMED_CELLS):
    site_width, row_height = read_site(lef_path)
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise TemplateError(f"cannot read {gds_path}: {error}") from None
    figures = {}
    for cell in layout.each_cell():
        if cell.name.startswith("sg13g2_") and boxes(layout, cell, "prBoundary.boundary"):
            result = cell_figures(layout, cell, row_height)
            if result:
                figures[cell.name] = result
    missing = [name for name in named if name not in figures]
    if missing:
        raise TemplateError(f"named cells not found or without a row template in {gds_path}: {missing}")

    chosen = {}
    for key in ("vss_rail", "vdd_rail", "nwell_bottom", "nwell_top", "nwell_overhang",
                "psd_bottom", "psd_top", "psd_overhang", "psd_tap", "vss_tap", "vdd_tap"):
        chosen[key] = majority([figures[name][key] for name in named], key)

    pitches = Counter()
    offsets = Counter()
    for name in named:
        xs = figures[name]["tap_contacts"]
        pitches.update(um(b - a) for a, b in zip(xs, xs[1:]))
        offsets.update([xs[0]] if xs else [])
    chosen["tap_contact_pitch"] = pitches.most_common(1)[0][0]
    chosen["tap_contact_first"] = offsets.most_common(1)[0][0]

    spread = Counter(figures[name]["nwell_bottom"] for name in figures)
    low = sorted(name for name in figures if figures[name]["nwell_bottom"] != chosen["nwell_bottom"])
    return {
        "site_width": site_width,
        "row_height": row_height,
        **chosen,
        "nwell_bottom_spread": dict(sorted(spread.items())),
        "nwell_bottom_other_cells": low,
        "cells_read": len(figures),
    }


def render(template, named=NAMED_CELLS):
    rail_width = um(template["vss_rail"][1] - template["vss_rail"][0])
    lines = [
        "# Generated by tools/read_template.py from the kit's sg13g2_stdcell GDS and LEF; do not edit.",
        "# Regenerate with: python3 tools/read_template.py",
        "",
        f"SOURCE_CELLS = {named!r}",
        f"CELLS_READ = {template['cells_read']}",
        "",
        f"SITE_WIDTH = {template['site_width']}",
        f"ROW_HEIGHT = {template['row_height']}",
        "",
        "# Metal1 rails, (bottom, top) in um",
        f"RAIL_WIDTH = {rail_width}",
        f"VSS_RAIL = {template['vss_rail']}",
        f"VDD_RAIL = {template['vdd_rail']}",
        "",
        "# NWell and pSD edges, overhang past the cell's left and right sides",
        f"NWELL_BOTTOM = {template['nwell_bottom']}",
        f"NWELL_TOP = {template['nwell_top']}",
        f"NWELL_OVERHANG = {template['nwell_overhang']}",
        f"PSD_BOTTOM = {template['psd_bottom']}",
        f"PSD_TOP = {template['psd_top']}",
        f"PSD_OVERHANG = {template['psd_overhang']}",
        "",
        "# Tap strips of Activ under the rails, pSD over the substrate tap",
        f"VSS_TAP = {template['vss_tap']}",
        f"VDD_TAP = {template['vdd_tap']}",
        f"VSS_TAP_PSD = {template['psd_tap']}",
        f"TAP_CONTACT_PITCH = {template['tap_contact_pitch']}",
        f"TAP_CONTACT_FIRST = {template['tap_contact_first']}",
        "",
        "# Lower NWell edge over every kit cell read: edge in um -> number of cells",
        f"NWELL_BOTTOM_SPREAD = {template['nwell_bottom_spread']!r}",
        f"NWELL_BOTTOM_OTHER_CELLS = {template['nwell_bottom_other_cells']!r}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="kit standard-cell GDS (default: the kit's)")
    parser.add_argument("--lef", help="kit standard-cell LEF (default: the kit's)")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--print", action="store_true", help="print instead of writing")
    args = parser.parse_args(argv)
    try:
        gds = Path(args.gds) if args.gds else kit.stdcell_gds()
        lef = Path(args.lef) if args.lef else kit.stdcell_lef()
        for path in (gds, lef):
            if not path.is_file():
                raise TemplateError(f"missing file: {path}")
        template = read_template(gds, lef)
    except (TemplateError, kit.KitError) as error:
        print(f"read_template: {error}", file=sys.stderr)
        return 1
    text = render(template)
    spread = ", ".join(f"{edge} um: {count}" for edge, count in template["nwell_bottom_spread"].items())
    print(f"read_template: {template['cells_read']} kit cells, NWell lower edge spread {spread}", file=sys.stderr)
    if args.print:
        sys.stdout.write(text)
    else:
        Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
