# rows for the tests of scripts/datasheet_rows.py
[[spec]]
name = "top"
figure = "loop.x"
max = 5
unit = "deg"
about = "A test row (transistors, loop)"

[[spec]]
name = "low"
figure = "tuning.y"
max = 640
unit = "MHz"
about = "A test row (transistors, tuning)"

[[spec]]
name = "spread"
figure = "rings.z"
max = 3
unit = "%"
samples = 3
about = "A test row (transistors, rings)"

[[spec]]
name = "least"
figure = "rings.w"
min = 5
unit = "%"
samples = 3
about = "A test row (transistors, rings)"

[[spec]]
name = "unbuilt"
figure = "flow.q"
min = 0
unit = "ns"
about = "A test row (OpenROAD flow)"
