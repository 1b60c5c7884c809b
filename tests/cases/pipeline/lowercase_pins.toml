[[cell]]
name = "dcdb_xor2"
levels = {y = ["vdc + 0.44", "vdd - 0.386"], y_b = ["vdc + 0.44", "vdd - 0.386"]}
