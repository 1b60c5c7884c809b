[[cell]]
name = "dcdb_xor2"
levels = {Y = ["vdc + 0.44"], Y_b = ["vdc + 0.44"]}
