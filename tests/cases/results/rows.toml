[[spec]]
name = "residue"
about = "Residue"

[[spec]]
name = "residue_mismatch"
about = "Residue in mismatch"

[[spec]]
name = "margin_mismatch"
about = "Phase margin in mismatch"

[[spec]]
name = "model_agreement"
about = "Model agreement"

[[spec]]
name = "ratings"
about = "Largest |V_GS| of any device"
