[[cell]
name = "mab_inv_4"
