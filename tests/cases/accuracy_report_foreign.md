# notes

# Accuracy of the engine's predictions

An older head, which every write renews.

<!-- accuracy section: committed -->
## Sizing committed: the committed cell

Old text of the committed cell.
<!-- end of accuracy section: committed -->

<!-- accuracy section: held_a -->
## Sizing held_a

Text of held_a, which a run of another sizing keeps.
| hsnm_mv | tt | schematic | 100 mV | 101 mV | -1.0% | yes |
<!-- end of accuracy section: held_a -->
