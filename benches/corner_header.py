"""Print an ngspice model header for one corner, for design-aid decks run outside signoff."""
import os
import sys

process, rescap, temp, vdd = sys.argv[1:5]
combined = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
rescap_file = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
               "low": "res_low__cap_low"}[rescap]
res = {"typical": "nom", "high": "high", "low": "low"}[rescap]

lines = [f"* {process} {temp} C {vdd} V",
         ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
         ".param process_mc_factor=1", ".param mismatch_factor=1"]
for name in ["continuous/parameters_fet_" + process, "continuous/parameters_res_" + res,
             "continuous/parameters_cap_" + res, "continuous/models_global",
             "continuous/models_fet", "continuous/models_bjt", "continuous/models_diodes",
             "continuous/models_resistors", "continuous/models_capacitors",
             f"corners/{process}", f"corners/{process}/specialized_cells",
             f"rescap/{rescap_file}", f"rescap/{rescap_file}__lin"]:
    path = os.path.join(combined, name + ".spice")
    if not os.path.exists(path):
        sys.exit(f"missing model file {path}")
    lines.append(f".include {path}")
lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
print("\n".join(lines))
