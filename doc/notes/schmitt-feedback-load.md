# Slow Schmitt edge and double ring edges

With the Schmitt trigger's feedback gates (0.4 pF) on its own output, the
output edge was slow, the next inverter drew 23 uA crossover spikes, and the
period's straight-line residual reached 100 fF. The feedback gates now hang on
the buffered node after the second loop inverter, which cut the residual to
65 fF and the step curvature from 0.70 to 0.49 fF.

After that change the first loop inverter hovered at its threshold for about
30 ns at ss and cold, and the two-inverter pk buffer made double edges, read as
half periods. pk is now driven from the same buffered node.
