# A sample of two forms whose NRC cells are not the library's, in another order than the configurations'
[nrc]
forms = ["hd_cdl", "hd"]
cells = ["xor2_1", "inv_8"]

[timing]
forms = ["hd"]
cells = ["nand3_1", "inv_1", "xor2_1", "inv_8"]

[predict]
forms = ["hd"]
load = ["inv_8", "inv_1"]
drive = ["inv_8"]
