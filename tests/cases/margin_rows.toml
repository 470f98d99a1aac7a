[[spec]]
name = "model_agreement"
about = "Model against the transistors"
figure = "model.error_pct"
max = 15

[[spec]]
name = "margin_01"
about = "Verify threshold at MSEL 01"
figure = "margins.error_01_pct"
max = 10

[[spec]]
name = "margin_10"
about = "Verify threshold at MSEL 10"
figure = "margins.error_10_pct"
max = 10

[[spec]]
name = "margin_11"
figure = "margins.error_11_pct"
max = 10
