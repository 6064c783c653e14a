[[spec]]
max = 6 7
