# project rows in the form that signoff/rutlev.toml gives them, for the datasheet's reading
[[spec]]
name = "enable_off_current"
about = "Supply current with EN low"
figure = "enable.idd_off_ua"
max = 1
unit = "uA"

[[spec]]
name = "enable_out_leakage"
about = "OUT leakage with EN low"
figure = "enable.out_leak_na"
max = 100
unit = "nA"

[[spec]]
name = "enable_out_capacitance"
about = "OUT capacitance with EN low, at 1 MHz and 20 MHz"
figure = "enable.out_cap_pf"
max = 0.3
unit = "pF"
at = {freq_mhz = [1, 20]}

[[spec]]
name = "enable_wake_up"
about = "Wake-up from EN high until OUT has settled"
figure = "enable.wake_us"
max = 10
unit = "us"

[[spec]]
name = "overload_recovery"
about = "Recovery of OUT from an input overload at the low rail"
figure = "overload.recovery_low_ns"
max = 150
unit = "ns"
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "model_follower_error"
about = "Model follower against the transistors near the rails"
figure = "model.follow_err_mv"
max = 2
unit = "mV"

[[spec]]
name = "supply_current_budget"
about = "Supply current at typical (the project's budget)"
figure = "idd.idd_ua"
max = 270
unit = "uA"
corners = ["tt"]
