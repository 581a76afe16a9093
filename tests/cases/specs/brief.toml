# Test case for tigmo.views (not the project's brief): two figures of the views_ref circuit.
[[row]]
id = "supply"
figure = "Supply voltage"
brief = "1.62-1.98 V"
min = 1.62
max = 1.98
blocks = ["views_ref"]

[[row]]
id = "vout"
figure = "Output voltage"
brief = "0.6 V +/- 25 %"
min = 0.45
max = 0.75
blocks = ["views_ref"]

[[row]]
id = "t_startup"
figure = "Start-up from a 0 V supply ramp"
brief = "<= 50 us"
max = 50e-6
blocks = ["views_ref"]
