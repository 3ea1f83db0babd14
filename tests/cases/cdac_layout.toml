# the product array as drawn before the array sizes and slit lanes came in: per layer of the flattened
# top cell, the merged shapes and texts, their area and a digest of their coordinates

cells = ["cdac", "cdac_bridge", "cdac_half", "cdac_unit"]

[layers."129/0"]
shapes = 2988
area_um2 = 527.0832
digest = "f576ce778ce8d3f629371f2cc38b15505059335ea58438f4915d390cb14975cd"

[layers."36/0"]
shapes = 332
area_um2 = 5830.2593
digest = "aa0c0d379e4e3b31e6ccefbe9549b2ccded5988caaf55bed5e355d1af2d370b6"

[layers."67/0"]
shapes = 99
area_um2 = 12251.5907
digest = "dd819c8660a8b199cb678e96984461d4ac5190cd5d36ce45de8d2e17e99984a5"

[layers."126/0"]
shapes = 242
area_um2 = 6523.4326
digest = "07e53c7139aa8549d4351bc8e7e324d62730a2b83dab41cd21dbad5ecde3aaf2"

[layers."133/0"]
shapes = 238
area_um2 = 192.78
digest = "47bd2fd120ee36384cdb66e20517956a350e2c295d28db87b8288ab673f96190"

[layers."66/0"]
shapes = 96
area_um2 = 3.4656
digest = "b8666fb944028d548fc6752049272539734364cc860d20cf034f66c83f80f2f8"

[layers."125/0"]
shapes = 10
area_um2 = 1.764
digest = "4f1dbcbb616bd77425e90b737be927ff7a666b04c8a6cbb3824c4be3184e1d7f"

[layers."50/0"]
shapes = 96
area_um2 = 315.108
digest = "a88683d7076881718366af6683ce0d20620a45f4b8c9608696c3af8c9e880354"

[layers."49/0"]
shapes = 96
area_um2 = 3.4656
digest = "77fc5e6a7e17f5b2174167f2c18ee60f1cf0d3f8c143f94a24eb071933f79e68"

[layers."30/0"]
shapes = 22
area_um2 = 1867.328
digest = "726d7d554cd8b1441c08f7e5c0e7a138a9810c08d0741e493cf2c51dfcee1f54"

[layers."134/0"]
shapes = 2
area_um2 = 16485.104
digest = "0b149965e37fcc52efdc067c75e4f233b7426301a8a501dd1c67e734ccdf2c4c"

[layers."126/2"]
shapes = 4
area_um2 = 0.64
digest = "359af87e5983315f9c75cc14bb68dce03e58540dfbd1870dbc2d98573b336b9e"

[layers."126/25"]
shapes = 4
area_um2 = 0.0
digest = "1277a95b451e7f5506fb269cedc2e8d10896907ccccd65b6dc9d4e4874827464"

[layers."30/2"]
shapes = 18
area_um2 = 1.62
digest = "55a42d1dde66a176032e8468b8ead33efb97334d9fc580464cfe04c300619b27"

[layers."30/25"]
shapes = 18
area_um2 = 0.0
digest = "55680a5a71ac6db2548aaaf871381f656f61cef745876d40bc793c70bdb06e45"

[layers."67/2"]
shapes = 1
area_um2 = 0.16
digest = "ea4598057b1ba70e4c7752b15c7bf98516dbb8e9d56e269ad320173790069c8a"

[layers."67/25"]
shapes = 1
area_um2 = 0.0
digest = "76d5eb63fc2d960df0e3ce85df94249994150d0e74039b409ddccdc9b1602574"
