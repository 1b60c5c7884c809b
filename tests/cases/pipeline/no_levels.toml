[[cell]]
name = "pfal_xor2"

[[cell]]
name = "dcdb_xor2"
step_ns = 20
