# Design failures

Each entry records a failure met while designing lampwake, its cause and its fix. Figures come from schematic simulations unless stated otherwise.

