# og_mux2_2 names a kit cell that has no entry
[axes]
slew = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]
load_2 = [0.001, 0.0468, 0.1296, 0.36, 0.6]
load_4 = [0.001, 0.0936, 0.2592, 0.72, 1.2]

[cell.og_mux2_2]
function = { X = "(!S&A0)|(S&A1)" }
kit = "nokit"
bounded = ["A0", "A1"]
load = "load_2"
