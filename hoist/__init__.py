"""hoist: sizing and measurement tool for the hoist-margin cells."""
