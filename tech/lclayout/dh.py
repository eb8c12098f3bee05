# Written by anshift techfile --template dh from tech/sky130_rules.toml
"""lclayout technology of the dh template."""

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

# Units
db_unit = 1e-9
transistor_channel_width_sizing = 1.0

# Cell outline
unit_cell_width = 460
unit_cell_height = 5440
power_rail_width = 480

# Transistors
gate_length = 150  # poly.1a
gate_extension = 130  # poly.8
transistor_offset_y = 235  # poly.8 and half poly.2, at least half difftap.3
minimum_gate_width_nfet = 420  # difftap.2
minimum_gate_width_pfet = 420  # difftap.2

# Routing grid on the template's li1 tracks
routing_grid_pitch_x = 230
routing_grid_pitch_y = 340
grid_offset_x = 230
grid_offset_y = 170
grid_ys = [170, 510, 850, 1190, 1530, 1870, 2210, 2550, 2890, 3230, 3570, 3910, 4250, 4590, 4930, 5270]

# Layers of pins and rails
pin_layer = l_metal1
power_layer = [l_metal1, l_metal2]
minimum_pin_width = 170  # li.1
connectable_layers = {l_nwell}

# GDS layers of the kit
output_map = {
    l_ndiffusion: (65, 20),  # diff
    l_pdiffusion: (65, 20),  # diff
    l_nwell: (64, 20),  # nwell
    l_nplus: (93, 44),  # nsdm
    l_pplus: (94, 20),  # psdm
    l_poly: (66, 20),  # poly
    l_ndiff_contact: (66, 44),  # licon
    l_pdiff_contact: (66, 44),  # licon
    l_poly_contact: (66, 44),  # licon
    l_metal1: (67, 20),  # li1
    l_metal1_label: (67, 5),  # li1_label
    l_metal1_pin: (67, 16),  # li1_pin
    l_via1: (67, 44),  # mcon
    l_metal2: (68, 20),  # met1
    l_metal2_label: (68, 5),  # met1_label
    l_metal2_pin: (68, 16),  # met1_pin
    l_abutment_box: (235, 4),  # prboundary
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Routing layers
routing_layers = {
    l_ndiffusion: '',  # contacts only
    l_pdiffusion: '',  # contacts only
    l_poly: 'hv',  # lclayout.routing_directions.poly
    l_metal1: 'hv',  # lclayout.routing_directions.li1
    l_metal2: 'hv',  # lclayout.routing_directions.met1
}

# Minimum spacing
min_spacing = {
    (l_ndiffusion, l_ndiffusion): 270,  # difftap.3
    (l_pdiffusion, l_pdiffusion): 270,  # difftap.3
    (l_ndiffusion, l_pdiffusion): 270,  # difftap.3
    (l_nwell, l_nwell): 1270,  # nwell.2a
    (l_nwell, l_ndiffusion): 340,  # difftap.9
    (l_nwell, l_pwell): 340,  # difftap.9
    (l_poly, l_poly): 210,  # poly.2
    (l_poly, l_ndiffusion): 75,  # poly.4
    (l_poly, l_pdiffusion): 75,  # poly.4
    (l_poly, l_ndiff_contact): 55,  # licon.11
    (l_poly, l_pdiff_contact): 55,  # licon.11
    (l_poly_contact, l_ndiffusion): 190,  # licon.14
    (l_poly_contact, l_pdiffusion): 235,  # licon.9 + psdm.5a
    (l_ndiff_contact, l_ndiff_contact): 170,  # licon.2
    (l_pdiff_contact, l_pdiff_contact): 170,  # licon.2
    (l_poly_contact, l_poly_contact): 170,  # licon.2
    (l_ndiff_contact, l_pdiff_contact): 170,  # licon.2
    (l_ndiff_contact, l_poly_contact): 170,  # licon.2
    (l_pdiff_contact, l_poly_contact): 170,  # licon.2
    (l_metal1, l_metal1): 170,  # li.3
    (l_via1, l_via1): 190,  # ct.2
    (l_metal2, l_metal2): 140,  # m1.2
}

# Minimum enclosure (outer, inner)
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 40,  # licon.5a
    (l_pdiffusion, l_pdiff_contact): 40,  # licon.5a
    (l_nplus, l_ndiff_contact): 120,  # licon.7
    (l_pplus, l_pdiff_contact): 120,  # licon.7
    (l_nwell, l_pdiffusion): 180,  # difftap.8
    (l_poly, l_poly_contact): 80,  # licon.8a
    (l_metal1, l_ndiff_contact): 80,  # li.5
    (l_metal1, l_pdiff_contact): 80,  # li.5
    (l_metal1, l_poly_contact): 80,  # li.5
    (l_metal2, l_via1): 30,  # m1.4
}

# Minimum width
minimum_width = {
    l_ndiffusion: 150,  # difftap.1
    l_pdiffusion: 150,  # difftap.1
    l_poly: 150,  # poly.1a
    l_metal1: 170,  # li.1
    l_metal2: 140,  # m1.1
}

# Wire width
wire_width = {
    l_poly: 150,  # poly.1a
    l_metal1: 170,  # li.1
    l_metal2: 140,  # m1.1
}

# Wire width of horizontal wires
wire_width_horizontal = {
    l_poly: 150,  # poly.1a
    l_metal1: 170,  # li.1
    l_metal2: 140,  # m1.1
}

# Via size
via_size = {
    l_ndiff_contact: 170,  # licon.1
    l_pdiff_contact: 170,  # licon.1
    l_poly_contact: 170,  # licon.1
    l_via1: 170,  # ct.1
}

# Minimum notch
minimum_notch = {
    l_nwell: 1270,  # nwell.2a
}

# Minimum area in nm2
min_area = {
    l_metal1: 56100,  # li.6
    l_metal2: 83000,  # m1.6
}

# Routing costs
orientation_change_penalty = 100
weights_horizontal = {
    l_poly: 2,  # lclayout.weights_horizontal.poly
    l_metal1: 1,  # lclayout.weights_horizontal.li1
    l_metal2: 1,  # lclayout.weights_horizontal.met1
}
weights_vertical = {
    l_poly: 2,  # lclayout.weights_vertical.poly
    l_metal1: 1,  # lclayout.weights_vertical.li1
    l_metal2: 2,  # lclayout.weights_vertical.met1
}
via_weights = {
    (l_metal1, l_ndiffusion): 500,  # lclayout.via_weights.licon_diff
    (l_metal1, l_pdiffusion): 500,  # lclayout.via_weights.licon_diff
    (l_metal1, l_poly): 500,  # lclayout.via_weights.licon_poly
    (l_metal1, l_metal2): 400,  # lclayout.via_weights.mcon
}
multi_via = {}
