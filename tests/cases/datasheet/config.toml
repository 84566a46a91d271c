# Datasheet table case: configuration
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "ctrl"
no_corners = "logic only"

[[spec]]
name = "ctrl_failures"
figure = "ctrl.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "widget"
figure = "cal.widget_count"
stretch = true
about = "A printed figure with no short name"
