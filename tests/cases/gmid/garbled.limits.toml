# a corner table cut off in the middle
[[corner]]
name = "tt
process = "tt"
