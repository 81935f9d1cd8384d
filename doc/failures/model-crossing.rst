The model lost spikes when the threshold was lowered
====================================================

A sweep of the model's threshold on the 100-event pattern at tt gave 11 spikes at the nominal threshold and
at 2 mV below it, but 8 spikes at 5 mV below it, and 2 spikes at ss_cold with 10 mV below it. A lower threshold
can only bring spikes earlier, so the count must not fall.

Cause: the model looked for the crossing inside each clock cycle only while the membrane was still below the
threshold. When a cycle ended with the membrane exactly on the threshold, the next cycle started above it,
the crossing time came out negative and was thrown away, and the membrane then rose without limit and never
fired again.

Fix: a membrane at or above the threshold fires at once, with the comparator delay of the slowest measured
slope when it is not rising. The sweep then gives counts that only rise as the threshold falls.
