[[spec]]
fails = ["a",
  "b"
