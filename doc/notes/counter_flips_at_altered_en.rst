Counter lost ready when en was moved during the run
===================================================

Symptom
-------

To spare the top bench its phase finder, one run stopped after a few
periods, moved the disable pulses of ``en`` with ``alter`` and resumed. At
ff_hot ``ready`` then fell to 0.08 V within a nanosecond while ``en`` and
``ck`` were steady, once 2.5 ns and once 97 ns before ``en`` fell, and the
supply drew 82 uA at that point. Every other figure of the bench was met:
only the count of ``ready`` falls while ``en`` is high showed it (2 against
0). It came from a ``signoff sim`` run with the extracted core, outside CI.

Cause
-----

ngspice sets a source's next breakpoint only when the run stands on the
source's previous one, so a pulse moved by ``alter`` got no breakpoint at its
new edges. A trial step of 100 ns ran across the fall of ``en``, the counter's
asynchronous clear, and when it was rejected the retry started from the
cleared latches, which are a valid solution as well.

Fix
---

The deck keeps its phase finder and sets the disable times as parameters
before ``reset``, so every edge of ``en`` is a breakpoint. The own row
ready_held (``top.ready_drops`` at most 0) stands beside the locked rows,
because none of them sees ``ready`` fall early once it has risen.
