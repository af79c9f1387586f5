"""rakzdemod measurement code: the bench post scripts import rakz.measure."""
