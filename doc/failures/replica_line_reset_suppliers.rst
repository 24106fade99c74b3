replica_line: resets of the shaping element and of the last element
=====================================================================

The plan asks for e0 to end its own pulse from its delayed tap, and for e6 to supply e5's reset
only. Both were tried on the seven-element line (scratch decks).

With e0 reset from its own second tap, P0 lasted about 60 ps at ff_cold, shorter than e1's set at
the slow reach points, and e1 lost its set. A start pulse from P1's second tap, fed to e0's reset,
was filtered by the reset delay at ss_hot, and e0 stayed set. e0 is now reset by P1 like a ring
element. Its reset then ends at 2 d + t_r after its set, the same margin that every other element
of the line has before its next input.

With e6 reset from its own tap, P6 was about 75 ps wide at ff_cold, and e6 fired again while P5
was still high. e4 and e5 then ran 40 to 50 ps fast in the third and fourth periods. Reset from two
chained taps, P6 was 320 ps wide at ss_hot and held e5's reset into its next set. e7 now resets e6
as a ring element would, and resets itself from its own tap.

This attempt is not in the tree. Its cells and benches are kept in the repository's history (the first
attempt ends at commit 63ef248, the second at 3572a49), and the tree still holds the second cut's element,
because the third-plan element missed the reach at ss_hot (101.3 ps against 90 ps), the first pass (up to 8%)
and the Vernier ratio (slow over fast 1.17 at tt).
