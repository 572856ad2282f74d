# SHA-256 of the unit cell's views on the three committed sets, as built before the
# unit cell could leave out its sources. A cell with its sources must still build these.

[default]
"tcl/unit_cell.tcl" = "2dbb380ecb2d63ff8a585fda2dada0c6090a9548fc725967784e16ea4e0ce8a1"
"spice/unit_cell.spice" = "5a6f596b1dde5cb858227dc5857db43df0245315d5cb441953c1d053afc182b6"
"xschem/unit_cell.sym" = "42e5d3d96f39a0bbbfde89d86fe4cbdd24f9a508601263c04e66100c4d211b76"
"tcl/guard_ring_unit_cell.tcl" = "d624a2f19c3d27aaac94808e4e8db966fc935043eb04e9dae9383edd25e1d92f"
"spice/guard_ring_unit_cell.spice" = "e70571569c55c9cb093c18c3956d1e62cf4af5911255ca08f039b601fcd6a2c9"
"xschem/guard_ring_unit_cell.sym" = "d901882fcf34c6e9e34ccc0d3107b4c15b60cc2097712237030c7ea35950c312"

[rebuild]
"tcl/unit_cell.tcl" = "983c073ed0c8686cacb4000d797f91aa3ed211ee8e7463795096733d68473cce"
"spice/unit_cell.spice" = "71c3c3e9fffc9c34d04a3a6b7445f620f8e1a1f904bbe08b0e4bf1ce9afc7eb2"
"xschem/unit_cell.sym" = "42e5d3d96f39a0bbbfde89d86fe4cbdd24f9a508601263c04e66100c4d211b76"
"tcl/guard_ring_unit_cell.tcl" = "dbc559c4e5b045d7f04f216cb334313ae2b695f0b78c0b7893e5c57e1951e246"
"spice/guard_ring_unit_cell.spice" = "e70571569c55c9cb093c18c3956d1e62cf4af5911255ca08f039b601fcd6a2c9"
"xschem/guard_ring_unit_cell.sym" = "d901882fcf34c6e9e34ccc0d3107b4c15b60cc2097712237030c7ea35950c312"

[csdac8]
"tcl/unit_cell.tcl" = "0884dd520b43d135f0587d51d061f9acb8f9709ea4b99c625ba66dba67aed5f8"
"spice/unit_cell.spice" = "7b5dc44d337c499f1f27fced1700640dca06af0c82622293ef588b84465a8bd1"
"xschem/unit_cell.sym" = "42e5d3d96f39a0bbbfde89d86fe4cbdd24f9a508601263c04e66100c4d211b76"
"tcl/guard_ring_unit_cell.tcl" = "22e396c15cbdde4771fdcacba7bc19832f2f022527d9a6b308ef205401cabd97"
"spice/guard_ring_unit_cell.spice" = "e70571569c55c9cb093c18c3956d1e62cf4af5911255ca08f039b601fcd6a2c9"
"xschem/guard_ring_unit_cell.sym" = "d901882fcf34c6e9e34ccc0d3107b4c15b60cc2097712237030c7ea35950c312"
