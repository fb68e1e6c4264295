# Test case: a recipe that is not TOML
cell = "prstk_aoi21_1
inputs = [
