[[cell]]
name = "dcdb_xor2"
levels = {Y = ["vdc + 0.44", "vdd - 0.386"], Y_b = ["vdc + 0.44", "vdd - 0.386"]}

[[cell]]
name = "dcdb_xor2"
levels = {Y = ["vdc + 0.40", "vdd - 0.35"], Y_b = ["vdc + 0.40", "vdd - 0.35"]}
