[[corner]]
name = "tt"

[[corner]]
name = "cold"
