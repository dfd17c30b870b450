# Row pins at half height after the slice grew

The row-of-three script read the slice's port positions from its .mag file and took the coordinates to be in 5 nm units. That held only while the slice's height put its labels on a 5 nm grid. When the precharge grew, Magic saved the slice in 10 nm units, the row's pins landed at half height, and the bitline_load bench reported a 143% spread between the bitlines.

The slice and row scripts now read the scale from the file's header before converting coordinates.
