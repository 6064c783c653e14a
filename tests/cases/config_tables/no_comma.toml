[[spec]]
fails = ["a" "b"]
