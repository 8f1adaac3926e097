# Header with met2 run out of its upper VDDC track, away from the lower one;
# both tracks report it, since the bars join them into one piece
cell = "uvhold_sc__header_34"
fail = ["vddc track bottom", "vddc track top"]

[[edit]]
layer = "69/20"
add = [[1.0, 5.17, 1.3, 5.175]]
