Result files
============

A characterisation run writes one JSON file a cell, at
``build/results/CONFIG/CRITERION/CELL.json``, and a comparison-only run at
``build/results/CONFIG/CRITERION/drift/CELL.json``. Every time is in seconds and every
capacitance in farads, so that the Liberty writer does the only unit conversion.

Top level
---------

======================  ==========================================================
Key                     Content
======================  ==========================================================
``cell``                full cell name (``sky130_fd_sc_hd__dfxtp_4``)
``corner``              corner name of the spec (``tt``)
``kit_liberty``         name of the kit's library of that corner, as its library group
                        gives it (``sky130_fd_sc_hd__tt_025C_1v80``)
``area``                cell area in square microns, width times height of the cell's
                        ``SIZE`` in the kit's LEF; the writer writes it as ``area``
``config``              configuration name and its settings (corner, flavour, method,
                        reltol, tstep_ns as the cell ran it, models, the model library
                        relative to the PDK root)
``mode``                ``full``, or ``comparison`` for a comparison-only run, whose
                        tables are its comparison grid alone; the writer and both
                        gates refuse it
``flavour``             netlist flavour (``plain`` or ``extracted_c``)
``criterion``           ``{"name": "pushout", "percent": 10, "settle_fraction": 0.1}``
                        or ``{"name": "pass_fail", "settle_fraction": 0.1,
                        "window_factor": 3.0}``; the settle fraction is the band about
                        the new rail in which a measured output must end, and the
                        window factor times the relaxed delay gives the window
``fingerprint``         sha256 over ``inputs``
``inputs``              sha256 of each input: ``decks`` (deck templates), ``models``
                        (every file the configuration's model library reads, followed
                        through ``.lib`` and ``.include``), ``source`` (the package
                        modules that a run imports), ``spec`` (bench.toml as read,
                        less ``[drift.thresholds]``, which only compare reads, and
                        the configuration file with every file it is based on),
                        ``mode``
                        (full or comparison), ``cell`` (cell description), ``netlist`` (the cell's
                        ``.subckt`` block as simulated), ``kit_liberty`` (the kit's
                        Liberty file of the corner) and ``lef`` (the kit's LEF file);
                        ``ngspice`` holds the version string and ``tables`` the tables
                        run, comma-separated, followed by ``only`` and the named tables
                        of a run limited to them; ``criterion_settings`` is the sha256
                        of the canonical JSON of ``criterion``
``description``         the cell description the run read, ``{"path": "spec/cells/dlclkp_2.toml",
                        "text": ...}``, its text exactly as the file held it; its sha256
                        is ``inputs.cell``. The writer, the kit gate and the unseen-point
                        gate read the description from here and refuse a result without
                        it, so an edit of spec/cells after a run never reaches its
                        library. The unseen-point gate, which simulates again, also
                        refuses a result whose description differs from the file that
                        stands in spec/cells.
``clear_check``         null for a cell without a clear; otherwise ``{"clear": "!RESET_B",
                        "asserted": {...}, "released": {...}}``, the clear that the check
                        trial applied before the drive probes and the input levels at
                        which it asserted and released it (its trial stands under
                        ``clear check`` in ``budget``)
``tables``              the tables the run made, out of ``capacitance``, ``constraint``
                        and ``delay``. The writer and the kit gate refuse a result that
                        lacks a table that the cell description declares.
``only``                null, or the tables a run was limited to (``--only``), named as
                        in ``budget``; the writer and the kit gate refuse such a file
``comparison_grid``     the spec's comparison grid in seconds and farads,
                        ``{"constraint": {"index_1": [...], "index_2": [...]},
                        "delay": {...}}``, the same for every configuration and corner
``convergence``         ``{"tstep_ns": t, "tables": [...]}``, the finer tstep and one
                        entry a table with its ``group``, ``table``, ``kind``,
                        ``largest`` test, ``pass`` and every ``test``: the sample
                        point (``index_1``, ``index_2``), its ``value`` at the run's
                        tstep, the ``finer`` value, ``difference`` (value minus
                        finer) and ``bound``
``drive``               ``{"settle": {"Q": [[load F, time s], ...]}, "probes": [...]}``.
                        ``settle`` holds the probed settling time of each output at its
                        smallest and largest load, and each probe entry its ``output``,
                        ``load``, ``settle`` and the lead it needed (``probe_s``)
``pins``                input pin capacitances, ``{"D": {"capacitance": F,
                        "rise_capacitance": F, "fall_capacitance": F}}``, each the
                        largest over ``capacitance_states``
``capacitance_states``  one entry a pin and state of the other inputs:
                        ``{"pin": "CLK", "side": {"D": false}, "rise": F, "fall": F}``
``arcs``                list of arcs, below
``trials``              trial counts, ``{"simulated": n, "cached": n}``
``budget``              trials used by each table against its limit,
                        ``{"D:setup_rising rise_constraint": {"trials": n, "limit": n,
                        "searches": n}}``; the limit is ``[limits] search_trials`` times
                        the planned searches. The four delay tables of an arc share one
                        entry (``CLK->Q``), and the drive probes and capacitance trials
                        have one each
``searches``            constraint searches and their trials, reference included, by
                        table, stage (``start`` on the kit's index, ``refinement``,
                        ``comparison`` and ``convergence``) and
                        seeding (``unseeded`` from the spec's first bracket, ``seeded``
                        from the row or from interpolation)
``elapsed_s``           wall time of the simulations in seconds, from the first probe to
                        the last job
``workers``             the number of worker processes
``measured_sha256``     sha256 of the canonical JSON (keys sorted, no spaces) of every
                        other top-level field; the kit gate and the writer refuse a
                        file whose digest is missing or differs, and the writer
                        records it in the Liberty comment
======================  ==========================================================

Arcs
----

Each arc is one Liberty timing group.

=================  ==========================================================
Key                Content
=================  ==========================================================
``pin``            the pin that owns the timing group (Q for a delay, D for a constraint)
``related_pin``    the clock or data pin it is timed from
``timing_type``    Liberty's name (``rising_edge``, ``setup_rising``, ``hold_rising``)
``timing_sense``   for delay arcs only (``non_unate``, ``positive_unate``)
``when``           Liberty ``when`` string, or null
``group``          the kit-gate group it belongs to (``CLK->Q``, ``D:setup_rising``,
                   ``D:setup_rising(!SCE)`` for an arc with a ``when``)
``tables``         table name to ``{"index_1": [...], "index_2": [...], "values": [[...]]}``
``references``     constraint arcs only: for each table, the relaxed clock-to-Q of every
                   output (``{"Q": s}``) at each point, rows and columns as in
                   ``values``. The pushout of a trial is measured against it.
``windows``        constraint arcs only: for each table, the trial window of each
                   point in seconds, rows and columns as in ``values``
``states``         for each table, the side state that gave each entry, rows and
                   columns as in ``values``, as a Liberty condition over the side
                   pins and the stored state (``SCD&!SCE``, ``D&!IQ``, or ``1`` for an
                   arc with no side pins). The entry is the largest value over the
                   arc's side states.
``refinement``     what refinement did: ``rounds`` run, the index points that joined
                   (``joined_index_1``, ``joined_index_2``) and every ``test``, a point
                   judged in a round with its ``measured`` and ``interpolated`` values,
                   ``error`` (interpolated minus measured), ``bound`` and ``missed``.
                   A delay arc has one entry for its tables, a constraint arc one
                   a table.
``comparison``     for each table, its values on the comparison grid,
                   ``{"index_1": [...], "index_2": [...], "values": [[...]]}``, measured
                   directly beside the starting index and never refined;
                   with the ``states`` that gave them; constraint tables also hold
                   their ``references``
=================  ==========================================================

Delay tables (``cell_rise``, ``cell_fall``, ``rise_transition``,
``fall_transition``, and only ``cell_fall`` and ``fall_transition`` for a
``clear`` arc) have the input slew as ``index_1`` and the load as
``index_2``. Constraint tables (``rise_constraint``, ``fall_constraint``) have
the related (clock) slew as ``index_1`` and the constrained (data) slew as
``index_2``. ``values[i][j]`` belongs to ``index_1[i]`` and ``index_2[j]``.
Each index starts from the kit's index points of the same timing group of that
cell and corner and holds the midpoints that refinement added, so two tables of
one arc can have different indexes.

Failure records
---------------

A run that fails after its inputs are read writes ``CELL.failed.json`` beside its
result path instead of a result: ``cell``, ``config`` (``{"name": ...}``),
``criterion`` (``{"name": ...}``), ``mode``, ``fingerprint`` (the fingerprint of its
inputs, as a result would record it), ``error`` (the run's error text) and
``measured_sha256``. A later run of the target removes it. ``vetch compare`` reads it
when its fingerprint is the present one and reports every arc of that cell as
missing and drifted, with the error.
