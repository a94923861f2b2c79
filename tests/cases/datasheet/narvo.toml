include = "limits.toml"

[[bench]]
name = "review"
command = "python3 scripts/review_cases.py"
minutes = 15

[[spec]]
name = "cal_residual"
figure = "review.cal_residual_uv"
max = 1000
unit = "uV"
about = "Differential CTLE input with cal_short high"
