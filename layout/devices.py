# ------------------------------------------------------------------------
# devices.py  one GDS per device size, from SG13_dev PCells
# ------------------------------------------------------------------------
#
# klayout -zz -r layout/devices.py [-rd out=build/layout]
#
# Every device size of the core is set in SIZES below and nowhere else.
# layout/core.tcl places the devices by role and reads their sizes from
# the devices.tcl written next to the GDS files.

import os
import pya

# ---------------------------------------------------------------- sizes
# role            PCell      parameters (um, as the schematic gives them)
SIZES = {
    # driver
    "drv_q":       ("npn13G2", {"Nx": 8}),
    "drv_clamp":   ("npn13G2", {"Nx": 10}),
    "drv_re":      ("rppd",    {"w": 20,   "l": 0.8}),
    "drv_rdc":     ("rsil",    {"w": 10,   "l": 18.7}),
    "drv_ce":      ("cmim",    {"w": 75,   "l": 75}),
    "drv_rc":      ("rppd",    {"w": 10,   "l": 10.05}),
    "drv_rb":      ("rppd",    {"w": 10,   "l": 0.5}),
    "drv_cb":      ("cmim",    {"w": 64,   "l": 64}),
    # output stage, one of each per cell
    "out_q":       ("npn13G2", {"Nx": 10}),
    "out_re":      ("rsil",    {"w": 12,   "l": 26.6}),
    "out_rb":      ("rsil",    {"w": 2,    "l": 3.5}),
    "out_cb":      ("cmim",    {"w": 45,   "l": 45}),
    "out_rs":      ("rsil",    {"w": 1,    "l": 10}),
    "out_cs":      ("cmim",    {"w": 7,    "l": 7}),
    # output stage, shared
    "out_cin":     ("cmim",    {"w": 30,   "l": 30}),
    "out_ccas":    ("cmim",    {"w": 45,   "l": 45}),
    "out_csn":     ("cmim",    {"w": 18.2, "l": 18.2}),
    "out_rsn":     ("rsil",    {"w": 4,    "l": 13}),
    "out_cout":    ("cmim",    {"w": 75,   "l": 75}),
    "out_rfb":     ("rppd",    {"w": 1,    "l": 5.5}),
    "out_cfb":     ("cmim",    {"w": 4.4,  "l": 4.4}),
    "out_cfbase":  ("cmim",    {"w": 36,   "l": 36}),
    # bias
    "bias_q":      ("npn13G2", {"Nx": 1}),
    "bias_qsink":  ("npn13G2", {"Nx": 4}),
    "bias_rref":   ("rsil",    {"w": 1,    "l": 125}),
    "bias_rhelp":  ("rppd",    {"w": 1,    "l": 11.4}),
    "bias_rline":  ("rppd",    {"w": 0.5,  "l": 19}),
    "bias_rout":   ("rppd",    {"w": 1,    "l": 2}),
    "bias_rdrv":   ("rppd",    {"w": 1,    "l": 4}),
    "bias_rsink":  ("rsil",    {"w": 4,    "l": 35.2}),
    "bias_rcas":   ("rppd",    {"w": 6,    "l": 5.78}),
    "bias_rcsc":   ("rppd",    {"w": 4,    "l": 4.76}),
    "bias_cline":  ("cmim",    {"w": 40,   "l": 40}),
    "bias_switch": ("nmosHV",  {"w": 200,  "l": 0.45, "ng": 4}),
    "bias_swtap":  ("ptap1",   {"w": 1,    "l": 50}),
    "bias_clamp":  ("nmosHV",  {"w": 4,    "l": 0.45, "ng": 1}),
    "bias_invp":   ("pmosHV",  {"w": 2,    "l": 0.4,  "ng": 1}),
    "bias_invn":   ("nmosHV",  {"w": 1,    "l": 0.45, "ng": 1}),
    "bias_ntap":   ("ntap1",   {"w": 1,    "l": 2}),
    # enable clamp
    "en_r":        ("rsil",    {"w": 1,    "l": 28}),
    "en_q":        ("npn13G2", {"Nx": 1}),
    # supply feed and filter
    "sup_rf":      ("rsil",    {"w": 14,   "l": 15.45}),
    "sup_cf":      ("cmim",    {"w": 64,   "l": 64}),
    # supply clamp
    "clamp_r":     ("rppd",    {"w": 0.5,  "l": 56.4, "b": 5}),
    "clamp_c":     ("cmim",    {"w": 75,   "l": 75}),
    "clamp_p":     ("pmosHV",  {"w": 76,   "l": 0.4,  "ng": 2}),
    "clamp_n":     ("nmosHV",  {"w": 38,   "l": 0.45, "ng": 1}),
    "clamp_m":     ("nmosHV",  {"w": 1600, "l": 0.45, "ng": 8}),
    "clamp_q":     ("npn13G2", {"Nx": 10}),
    "clamp_tap":   ("ptap1",   {"w": 1,    "l": 200}),
    "clamp_qtap":  ("ptap1",   {"w": 1,    "l": 54}),
    "clamp_ntap":  ("ntap1",   {"w": 1,    "l": 20}),
    "clamp_ptap":  ("ptap1",   {"w": 1,    "l": 20}),
    # substrate tie
    "tap":         ("ptap1",   {"w": 1,    "l": 1}),
}


# ---------------------------------------------------------------- naming
def number(value):
    return f"{value:g}".replace(".", "p")


def cell_name(pcell, params):
    if pcell == "npn13G2":
        return f"npn13G2_nx{params['Nx']}"
    words = [pcell.lower()] + [f"{key}{number(params[key])}" for key in ("w", "l", "ng", "b") if key in params]
    return "_".join(words)


def pcell_params(params):
    """Lengths go to the PCells as strings in um, counts as they are."""
    return {key: value if key == "Nx" else str(value) if key in ("ng", "b") else f"{value:g}u"
            for key, value in params.items()}


# ---------------------------------------------------------------- write
out = globals().get("out", "build/layout")
os.makedirs(out, exist_ok=True)
written, lines = {}, []

for role, (pcell, params) in SIZES.items():
    name = cell_name(pcell, params)
    if name not in written:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name)
        device = layout.create_cell(pcell, "SG13_dev", pcell_params(params))
        if device is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        top.flatten(True)
        layout.write(os.path.join(out, f"{name}.gds"))
        written[name] = top.dbbox()
    box = written[name]
    sizes = " ".join(f"{key} {value:g}" for key, value in params.items())
    lines.append(f"set device({role}) [dict create cell {name} {sizes} "
                 f"left {box.left:g} bottom {box.bottom:g} right {box.right:g} top {box.top:g}]")

with open(os.path.join(out, "devices.tcl"), "w") as file:
    file.write("\n".join(lines) + "\n")
print(f"devices.py: {len(written)} GDS files in {out}")
