# Kit device cells for usb_path, run as: klayout -zz -r layout/pcells.py -rd out=FILE
import pya

DEVICES = {
    # delay line
    "dac_pair": ("pmos", {"w": "1u", "l": "8u", "ng": "2"}),
    "dac_edge": ("pmos", {"w": "0.5u", "l": "8u", "ng": "1"}),
    "osc_p": ("pmos", {"w": "2u", "l": "8u", "ng": "1"}),
    "osc_n": ("nmos", {"w": "1u", "l": "8u", "ng": "1"}),
    "sink_pair": ("nmos", {"w": "1u", "l": "4u", "ng": "2"}),
    "sink_edge": ("nmos", {"w": "0.5u", "l": "4u", "ng": "1"}),
    "p_sw": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "p_min": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "n_min": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "n_inv": ("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "p_weak": ("pmos", {"w": "0.15u", "l": "0.5u", "ng": "1"}),
    "n_cap_odd": ("nmos", {"w": "1u", "l": "1.0u", "ng": "1"}),
    "n_cap_even": ("nmos", {"w": "1u", "l": "1.02u", "ng": "1"}),
    "p_buf": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "n_buf": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    # comparator
    "cmp_tail": ("pmos", {"w": "10u", "l": "2u", "ng": "5"}),
    "cmp_unit": ("pmos", {"w": "2u", "l": "2u", "ng": "1"}),
    "cmp_ref": ("pmos", {"w": "1u", "l": "2u", "ng": "1"}),
    "cmp_ref_bleed": ("pmos", {"w": "1.25u", "l": "2u", "ng": "1"}),
    "cmp_pair": ("pmos", {"w": "16u", "l": "0.5u", "ng": "8"}),
    "cmp_pair_end": ("pmos", {"w": "2u", "l": "0.5u", "ng": "1"}),
    "cmp_neutral_p": ("pmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    "cmp_diode": ("pmos", {"w": "0.2u", "l": "0.13u", "ng": "1"}),
    "cmp_cross": ("pmos", {"w": "0.32u", "l": "0.13u", "ng": "1"}),
    "cmp_pull_up": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "cmp_switch": ("pmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "cmp_load": ("nmos", {"w": "0.3u", "l": "5u", "ng": "1"}),
    "cmp_bleed": ("nmos", {"w": "1.2u", "l": "6u", "ng": "4"}),
    "cmp_bleed_ref": ("nmos", {"w": "0.3u", "l": "6u", "ng": "1"}),
    "cmp_sink": ("nmos", {"w": "12u", "l": "2u", "ng": "12"}),
    "cmp_sink_ref": ("nmos", {"w": "1u", "l": "2u", "ng": "1"}),
    "cmp_stage": ("nmos", {"w": "2.8u", "l": "0.7u", "ng": "2"}),
    "cmp_stage_end": ("nmos", {"w": "1.4u", "l": "0.7u", "ng": "1"}),
    "cmp_neutral_n": ("nmos", {"w": "0.7u", "l": "0.13u", "ng": "1"}),
    "cmp_pull_diode": ("nmos", {"w": "0.2u", "l": "0.25u", "ng": "1"}),
    "cmp_pull": ("nmos", {"w": "0.8u", "l": "0.25u", "ng": "1"}),
    "cmp_res": ("rppd", {"w": "0.5u", "l": "45u", "b": "0"}),
    # high-pass
    "hp_cap": ("cmim", {"w": "12.6u", "l": "12.6u"}),
    "hp_res": ("rppd", {"w": "0.5u", "l": "51.6u", "b": "1"}),
}

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# One PCell at a time, flattened so that the gdstk script sees plain shapes
for name, (pcell, given) in DEVICES.items():
    declaration = library.layout().pcell_declaration(pcell)
    values = [given.get(parameter.name, parameter.default) for parameter in declaration.get_parameters()]
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant, pya.Trans()))
    cell.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in DEVICES:
        layout.delete_cell(cell.cell_index())
layout.write(out)
