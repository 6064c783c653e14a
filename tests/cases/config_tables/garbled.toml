[[spec]]
id = "gain"
fails spec:gain
