Design failures
===============

Each entry is a failure met during design, with its cause and the fix.

Macro run time
--------------

The first run of the ``top`` bench (the whole macro with about 1,500 PSP devices, 166 ns) was
still running after 30 minutes. Each Newton iteration cost about 14 ms, the operating point took
2,200 iterations, and the transient needed about 500 iterations a nanosecond at ``reltol=1e-4``.
The benches that start near lock now skip the operating point (``uic`` with the loop filter set by
``.ic``), use KLU and ``reltol=1e-3`` with Gear integration, which together cut the iterations a
nanosecond by about half, and the block device counts were reduced.
