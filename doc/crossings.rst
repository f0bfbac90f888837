Crossings
=========

The crossings configuration (crossings/cavel_crossings.toml, `make crossings`) runs the block benches and the short filter benches at the crossings that the specification's ranges allow beyond the sign-off corners: ff at 3.0 V and 85 C, ss transistors with best-case passives at 3.0 V and -40 C, and ff transistors with worst-case passives at 3.6 V and 85 C. ss at 3.0 V and -40 C is the sign-off's slow corner. It holds each row of those benches to the specification's limit or the project's goal.

No result is recorded for this version. A run was started on the circuit with the extracted core in both gyrator positions and stopped when the filter benches were moved to the schematic core; it had finished no bench. The crossings stay on the pending list.
