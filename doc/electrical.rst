.. Placeholder until a whole run exists; doc/electrical_table.py --out doc/electrical.rst replaces this file.

No whole run of ``signoff run signoff/slate.toml`` and ``signoff run
signoff/slate_core.toml`` has been made on this branch yet, so this table has
not been generated. After such a run, ``python3 doc/electrical_table.py --out
doc/electrical.rst`` writes it from ``build/signoff/slate/spec/values.csv`` and
``build/signoff/slate_core/spec/values.csv`` and takes each row's verdict from
signoff's own ``spec/table.md`` beside them. Until then the README's results
table holds the last whole run's figures.
