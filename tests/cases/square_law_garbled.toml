# A square-law example whose second line is not TOML
supply_v = 1.8
threshold_v = = 0.5
