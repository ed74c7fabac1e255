"""Project checks that stand in where the sign-off extraction cannot serve."""
