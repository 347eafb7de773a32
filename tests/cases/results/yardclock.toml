include = "yardclock.limits.toml"

[[bench]]
name = "spur"
command = "python3 -m model.spur_bench"

[[bench]]
name = "buffer"
deck = "benches/buffer.sp"

[[bench]]
name = "tb_window"
deck = "benches/tb_window.sp"

[[bench]]
name = "r7_offset"
deck = "benches/r7_offset.sp"

[[bench]]
name = "flow"
command = "python3 -m scripts.flow"
no_corners = "the flow times its own slow and fast corners in OpenSTA"

[[spec]]
name = "window_high"
figure = "tb_window.th_hi_v"
min = 1.275
max = 1.325
unit = "V"

[[spec]]
name = "pump_offset"
figure = "r7_offset.offset_ps"
min = -15
max = 15
unit = "ps"

[[spec]]
name = "logic_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
