"""lclayout technology file writer."""

import pathlib

from anshift import rules

# Map lclayout's layers to the rule table's GDS layers
OUTPUT_LAYERS = (
    ("l_ndiffusion", "diff"),
    ("l_pdiffusion", "diff"),
    ("l_nwell", "nwell"),
    ("l_nplus", "nsdm"),
    ("l_pplus", "psdm"),
    ("l_poly", "poly"),
    ("l_ndiff_contact", "licon"),
    ("l_pdiff_contact", "licon"),
    ("l_poly_contact", "licon"),
    ("l_metal1", "li1"),
    ("l_metal1_label", "li1_label"),
    ("l_metal1_pin", "li1_pin"),
    ("l_via1", "mcon"),
    ("l_metal2", "met1"),
    ("l_metal2_label", "met1_label"),
    ("l_metal2_pin", "met1_pin"),
    ("l_abutment_box", "prboundary"),
)

# Name lclayout's routing layers in the [lclayout] table
ROUTING_LAYERS = (("l_poly", "poly"), ("l_metal1", "li1"), ("l_metal2", "met1"))

# Pair lclayout's rules with the rule table's
SPACING = (
    (("l_ndiffusion", "l_ndiffusion"), "diff_spacing"),
    (("l_pdiffusion", "l_pdiffusion"), "diff_spacing"),
    (("l_ndiffusion", "l_pdiffusion"), "diff_spacing"),
    (("l_nwell", "l_nwell"), "nwell_spacing"),
    (("l_nwell", "l_ndiffusion"), "nwell_spacing_ndiff"),
    (("l_nwell", "l_pwell"), "nwell_spacing_ndiff"),
    (("l_poly", "l_poly"), "poly_spacing"),
    (("l_poly", "l_ndiffusion"), "poly_spacing_diff"),
    (("l_poly", "l_pdiffusion"), "poly_spacing_diff"),
    (("l_poly", "l_ndiff_contact"), "licon_spacing_gate"),
    (("l_poly", "l_pdiff_contact"), "licon_spacing_gate"),
    (("l_poly_contact", "l_ndiffusion"), "poly_licon_spacing_diff"),
    (("l_poly_contact", "l_pdiffusion"), "poly_licon_spacing_pdiff"),
    (("l_ndiff_contact", "l_ndiff_contact"), "licon_spacing"),
    (("l_pdiff_contact", "l_pdiff_contact"), "licon_spacing"),
    (("l_poly_contact", "l_poly_contact"), "licon_spacing"),
    (("l_ndiff_contact", "l_pdiff_contact"), "licon_spacing"),
    (("l_ndiff_contact", "l_poly_contact"), "licon_spacing"),
    (("l_pdiff_contact", "l_poly_contact"), "licon_spacing"),
    (("l_metal1", "l_metal1"), "li_spacing"),
    (("l_via1", "l_via1"), "mcon_spacing"),
    (("l_metal2", "l_metal2"), "met1_spacing"),
)
ENCLOSURE = (
    (("l_ndiffusion", "l_ndiff_contact"), "diff_enclosure_licon"),
    (("l_pdiffusion", "l_pdiff_contact"), "diff_enclosure_licon"),
    (("l_nplus", "l_ndiff_contact"), "tap_enclosure_licon"),
    (("l_pplus", "l_pdiff_contact"), "tap_enclosure_licon"),
    (("l_nwell", "l_pdiffusion"), "nwell_enclosure_pdiff"),
    (("l_poly", "l_poly_contact"), "poly_enclosure_licon_end"),
    (("l_metal1", "l_ndiff_contact"), "li_enclosure_licon_end"),
    (("l_metal1", "l_pdiff_contact"), "li_enclosure_licon_end"),
    (("l_metal1", "l_poly_contact"), "li_enclosure_licon_end"),
    (("l_metal2", "l_via1"), "met1_enclosure_mcon"),
)
WIDTH = (
    ("l_ndiffusion", "diff_width"),
    ("l_pdiffusion", "diff_width"),
    ("l_poly", "poly_width"),
    ("l_metal1", "li_width"),
    ("l_metal2", "met1_width"),
)
WIRE_WIDTH = (("l_poly", "poly_width"), ("l_metal1", "li_width"), ("l_metal2", "met1_width"))
VIA_SIZE = (
    ("l_ndiff_contact", "licon_size"),
    ("l_pdiff_contact", "licon_size"),
    ("l_poly_contact", "licon_size"),
    ("l_via1", "mcon_size"),
)

# Fill notches of the n-well only
# lclayout 0.0.18 fills the notches of other layers polygon by polygon with a call
# that klayout 0.30 refuses, which ends the run after routing.
NOTCH = (("l_nwell", "nwell_spacing"),)
AREA = (("l_metal1", "li_area"), ("l_metal2", "met1_area"))
VIA_WEIGHTS = (
    (("l_metal1", "l_ndiffusion"), "licon_diff"),
    (("l_metal1", "l_pdiffusion"), "licon_diff"),
    (("l_metal1", "l_poly"), "licon_poly"),
    (("l_metal1", "l_metal2"), "mcon"),
)


def _whole(value, where):
    """Return a positive whole number, refusing anything else."""
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise rules.RuleError(f"{where} needs a positive whole value, not {value!r}")
    return value


def _choice(table, *keys):
    """Return one entry of the [lclayout] table."""
    entry = table.get("lclayout")
    for key in keys:
        if not isinstance(entry, dict) or key not in entry:
            raise rules.RuleError(f"rule table has no lclayout.{'.'.join(keys)}")
        entry = entry[key]
    return entry


def _rule(table, name):
    """Return one rule's value with its kit rule name."""
    value = rules.nm(table, name)
    return value, table["rules"][name]["rule"]


def _layer(table, name):
    """Return one GDS layer of the rule table."""
    try:
        number, datatype = table["layers"][name]
    except (KeyError, TypeError, ValueError) as error:
        raise rules.RuleError(f"rule table has no layer {name!r} as [number, datatype]") from error
    return f"({_whole(number, f'layer {name}')}, {datatype})"


def _dictionary(name, rows):
    """Return the lines of one dictionary, each value followed by its source."""
    lines = [f"{name} = {{"]
    for key, value, source in rows:
        lines.append(f"    {key}: {value},  # {source}")
    lines.append("}")
    return lines


def _pair(key):
    """Write a layer pair as a tuple of lclayout names."""
    return f"({key[0]}, {key[1]})"


def text(table, template_name, source):
    """Return the lclayout technology file of one template."""
    template = rules.template(table, template_name)

    def size(key):
        return _whole(template.get(key), f"template.{template_name}.{key}")

    height = size("height_nm")
    site_width = size("site_width_nm")
    rail_width = size("rail_width_nm")
    track_x0 = size("li_track_x0_nm")
    track_y0 = size("li_track_y0_nm")
    track_y_pitch = size("li_track_y_pitch_nm")
    pitch_x = _whole(_choice(table, "routing_pitch_x_nm"), "lclayout.routing_pitch_x_nm")
    penalty = _whole(_choice(table, "orientation_change_penalty"), "lclayout.orientation_change_penalty")
    width_scale = _choice(table, "channel_width_scale")
    if isinstance(width_scale, bool) or not isinstance(width_scale, (int, float)) or width_scale <= 0:
        raise rules.RuleError(f"lclayout.channel_width_scale needs a positive number, not {width_scale!r}")

    # Check that every gate falls on the routing grid
    if site_width % pitch_x or (site_width - track_x0) % pitch_x:
        raise rules.RuleError(
            f"gate pitch {site_width} nm does not fall on the routing grid ({track_x0} + k {pitch_x} nm)")

    # Keep half the poly and diffusion spacing to the cell edge
    poly_extension, poly_extension_rule = _rule(table, "poly_extension_gate")
    poly_spacing, poly_spacing_rule = _rule(table, "poly_spacing")
    diff_spacing, diff_spacing_rule = _rule(table, "diff_spacing")
    offset_y = max(poly_extension + (poly_spacing + 1) // 2, (diff_spacing + 1) // 2)

    # Put the li1 tracks of the template under the cell
    grid_ys = list(range(track_y0, height, track_y_pitch))
    gate_length, gate_rule = _rule(table, "poly_width")
    gate_width, gate_width_rule = _rule(table, "gate_width_min")
    pin_width, pin_rule = _rule(table, "li_width")

    lines = [
        f"# Written by anshift techfile --template {template_name} from {source}",
        f'"""lclayout technology of the {template_name} template."""',
        "",
        "from lclayout.layout.layers import *",
        "from lclayout.writer.gds_writer import GdsWriter",
        "",
        "# Units",
        "db_unit = 1e-9",
        f"transistor_channel_width_sizing = {width_scale!r}",
        "",
        "# Cell outline",
        f"unit_cell_width = {site_width}",
        f"unit_cell_height = {height}",
        f"power_rail_width = {rail_width}",
        "",
        "# Transistors",
        f"gate_length = {gate_length}  # {gate_rule}",
        f"gate_extension = {poly_extension}  # {poly_extension_rule}",
        f"transistor_offset_y = {offset_y}  # {poly_extension_rule} and half {poly_spacing_rule}, at least half {diff_spacing_rule}",
        f"minimum_gate_width_nfet = {gate_width}  # {gate_width_rule}",
        f"minimum_gate_width_pfet = {gate_width}  # {gate_width_rule}",
        "",
        "# Routing grid on the template's li1 tracks",
        f"routing_grid_pitch_x = {pitch_x}",
        f"routing_grid_pitch_y = {track_y_pitch}",
        f"grid_offset_x = {track_x0}",
        f"grid_offset_y = {track_y0}",
        f"grid_ys = {grid_ys!r}",
        "",
        "# Layers of pins and rails",
        "pin_layer = l_metal1",
        "power_layer = [l_metal1, l_metal2]",
        f"minimum_pin_width = {pin_width}  # {pin_rule}",
        "connectable_layers = {l_nwell}",
        "",
    ]

    # Output layers
    rows = [(name, _layer(table, layer), layer) for name, layer in OUTPUT_LAYERS]
    lines += ["# GDS layers of the kit"] + _dictionary("output_map", rows)
    lines += ["", "output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]", ""]

    # Routing layers
    rows = [("l_ndiffusion", "''", "contacts only"), ("l_pdiffusion", "''", "contacts only")]
    for name, key in ROUTING_LAYERS:
        direction = _choice(table, "routing_directions", key)
        if direction not in ("h", "v", "hv"):
            raise rules.RuleError(f"lclayout.routing_directions.{key} must be h, v or hv, not {direction!r}")
        rows.append((name, repr(direction), f"lclayout.routing_directions.{key}"))
    lines += ["# Routing layers"] + _dictionary("routing_layers", rows) + [""]

    # Design rules
    for title, name, pairs, write in (
            ("Minimum spacing", "min_spacing", SPACING, _pair),
            ("Minimum enclosure (outer, inner)", "minimum_enclosure", ENCLOSURE, _pair),
            ("Minimum width", "minimum_width", WIDTH, str),
            ("Wire width", "wire_width", WIRE_WIDTH, str),
            ("Wire width of horizontal wires", "wire_width_horizontal", WIRE_WIDTH, str),
            ("Via size", "via_size", VIA_SIZE, str),
            ("Minimum notch", "minimum_notch", NOTCH, str),
            ("Minimum area in nm2", "min_area", AREA, str)):
        rows = []
        for key, rule_name in pairs:
            value, kit_rule = _rule(table, rule_name)
            rows.append((write(key), value, kit_rule))
        lines += [f"# {title}"] + _dictionary(name, rows) + [""]

    # Routing costs
    lines += [
        "# Routing costs",
        f"orientation_change_penalty = {penalty}",
    ]
    for name in ("weights_horizontal", "weights_vertical"):
        rows = []
        for layer, key in ROUTING_LAYERS:
            weight = _whole(_choice(table, name, key), f"lclayout.{name}.{key}")
            rows.append((layer, weight, f"lclayout.{name}.{key}"))
        lines += _dictionary(name, rows)
    rows = []
    for key, choice in VIA_WEIGHTS:
        weight = _whole(_choice(table, "via_weights", choice), f"lclayout.via_weights.{choice}")
        rows.append((_pair(key), weight, f"lclayout.via_weights.{choice}"))
    lines += _dictionary("via_weights", rows)
    lines += ["multi_via = {}"]
    return "\n".join(lines) + "\n"


def site_text(table, template_name, source):
    """Return the LEF of a template's own site."""
    template = rules.template(table, template_name)
    name = template.get("site")
    if not isinstance(name, str) or not name:
        raise rules.RuleError(f"template.{template_name} names no site")
    width = _whole(template.get("site_width_nm"), f"template.{template_name}.site_width_nm")
    height = _whole(template.get("height_nm"), f"template.{template_name}.height_nm")
    lines = [
        f"# Written by anshift site --template {template_name} from {source}",
        "VERSION 5.7 ;",
        f"SITE {name}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;",
        f"END {name}",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def write_site(template, root, rules_path=rules.RULES_PATH):
    """Write build/tech/lef/SITE.lef from the rule table."""
    root = pathlib.Path(root)
    rules_path = pathlib.Path(rules_path)
    table = rules.load(rules_path)
    content = site_text(table, template, _source_name(rules_path, root))
    name = rules.template(table, template)["site"]
    out = root / "build" / "tech" / "lef" / f"{name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)
    print(f"site: wrote {out.relative_to(root)}")
    return out


def _source_name(rules_path, root):
    """Name the rule table without a machine path."""
    try:
        return rules_path.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return rules_path.name


def main(template, root, rules_path=rules.RULES_PATH):
    """Write build/tech/lclayout/TEMPLATE.py from the rule table."""
    root = pathlib.Path(root)
    rules_path = pathlib.Path(rules_path)
    table = rules.load(rules_path)
    content = text(table, template, _source_name(rules_path, root))
    out = root / "build" / "tech" / "lclayout" / f"{template}.py"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)
    print(f"techfile: wrote {out.relative_to(root)}")
    return out
