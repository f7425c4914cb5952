# dacite-ratio parts of the later stages

Every block, the controller and the drawn core are built, with a bench for every transistor row. The parts below are not built yet. Each is listed in signoff/pending, and each carries the rules that it must meet when it is built. The rules come from the design review (doc/design_review.rst).

## 1. Model

dacite/model.py will hold the charge of each coupling as equations: the packet C·V_P, the finite-gain charge C_NF·(VL − V_R)/A0, the injected charge as a function of VL, and a comparator with Gaussian noise from a fixed seed. It also holds the charge that follows each VP edge apart from the selected capacitor, for rising and falling couplings separately, because the harmonic mean does not cancel it (DR-13), and a history term for each capacitor and edge (DR-17). These are measured at each corner by the settle bench, which runs the macro with C_X removed on the extracted core and prints the charge of each rising and falling coupling and, for each C_O edge, the share of its packet in each of the next four windows and the share lost while S3 is closed. The model bench makes such runs of its own and fails when one is missing.

## 2. Controller bench

The controller's bench around the model (Verilator) and its reset test (Icarus) give logic.failures and logic.x_after_reset. Both are command benches with no corners, as the flow bench already is.
