# sign-off file without a [library] table
[[bench]]
name = "long_high"
deck = "benches/long_high.sp"
