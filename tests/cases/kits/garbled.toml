# Kit reader case: broken TOML syntax
name = "garbled"
signoff_kit = "garbled
cells = ["case_dff"
