[[spec]]
id = "offset"
max = 6
