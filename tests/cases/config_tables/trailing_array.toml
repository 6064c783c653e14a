[[spec]]
fails = [
  "a"
] 7
