# Figures not yet met

One row each. CI prints this file. No release is cut while it has a row.

| figure | goal | measured | issue |
|---|---|---|---|
