[[cell]]
name = "dcdb_xor2"
levels = {Y = ["vdd - 0.386", "vdc + 0.44"], Y_b = ["vdd - 0.386", "vdc + 0.44"]}
