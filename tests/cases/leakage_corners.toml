kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "fs_hot"
