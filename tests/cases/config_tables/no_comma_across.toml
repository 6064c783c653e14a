[[spec]]
fails = [
  "a" "b"
]
