Crossing corners
================

``make crossings`` (``tolfuse/crossings.py``) runs each block's shortest bench at the
corners that the specification's ranges allow beyond the five signed-off ones. Its run of
2026-12-23 at commit cf76736, on the extracted array, was stopped unfinished after 60
minutes, because ``read`` at ``ss_cold``, ``sf_hot`` and ``ff_hot_low`` ran past 18 minutes
each, the slowing that also keeps ``read`` at ``slown_cold`` from finishing in sign-off.
The script writes this page from sign-off's table, which only a finished run leaves, so
the figures below were typed in from the run logs of the runs that finished. Every one of
them meets its row. The unfinished reads and ``block_ctrl`` at ``ff_hot_low`` stand open in
``signoff/pending``.

The corners are:

- ``ss_cold``: ss, -40 C, 2.7 V, resistors high
- ``ff_hot_low``: ff, 125 C, 2.7 V, resistors low
- ``sf_hot``: the kit's sf (slow 5 V PMOS), 125 C, 2.7 V
- ``fs_hot``: the kit's fs (slow 5 V NMOS), 125 C, 5.5 V
- ``ss_res_low``: ss, 125 C, 2.7 V, resistors low
- ``ff_res_high``: ff, -40 C, 5.5 V, resistors high

============  ===========  ===========  ============  =================  ================  ================
Corner        Break-before-  Normal,      Verify,       Program at 4.75 V  Program at 5.25 V  Read errors,
              make, ns       kohm         kohm          into 200 ohm, mA   into 120 ohm, mA  peak link uA
============  ===========  ===========  ============  =================  ================  ================
ss_cold       3.17         0.20         8.95 to 9.04  14.74              20.23             not finished
ff_hot_low    3.63         0.20         7.54 to 7.69  12.52              16.69             not finished
sf_hot        4.46         0.20         8.73 to 8.91  12.33              16.51             not finished
fs_hot        4.04         0.20         8.73 to 8.82  12.14              15.82             0, 78.2
ss_res_low    5.03         0.20         7.48 to 7.56  11.98              15.70             0, 61.7
ff_res_high   1.84         0.20         9.04 to 9.13  15.19              21.35             0, 145.3
============  ===========  ===========  ============  =================  ================  ================

The rows are those of the signed-off corners: break-before-make above 0 ns, normal
threshold at most 2 kohm, verify threshold 5 to 15 kohm, at least 10 mA into 200 ohm at
4.75 V, at most 25 mA into 120 ohm at 5.25 V, no read error and at most 250 uA through an
intact link. ``block_ctrl`` gave 0 errors at ``ss_cold``; its other corners and
``block_sense`` had not run when the run was stopped.
