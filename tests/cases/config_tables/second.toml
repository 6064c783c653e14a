[[corner]]
name = "fast"
